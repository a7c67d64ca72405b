* single edge from the DC operating point: {cell} {related_pin} to {output_pin} when {state}
.lib cornerMOSlv.lib {section}
.include {netlist}
.option temp={temp}
VDD vdd 0 {vdd}
VSS vss 0 0
VIN {related_node} 0 pwl(0 {v_start} {t0} {v_start} {t1} {v_end})
{side_sources}
XDUT {ports} {cell}
CLOAD {output_node} 0 {load_f}
.tran 0.1p {stop} 0 0.1p
.meas tran delay trig v({related_node}) val={v_in} {in_edge}=1 targ v({output_node}) val={v_out} {out_edge}=1
.meas tran transition trig v({output_node}) val={v_first} {out_edge}=1 targ v({output_node}) val={v_last} {out_edge}=1
.control
set num_threads=1
run
.endc
.end
