* vicorner load bench: {driver} {driver_pin} to {driver_output} into {load}
.lib cornerMOSlv.lib {section}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
VHI hi 0 {vdd}
VLO lo 0 0
VIN in 0 pwl(0 0 1n 0)
XDRV {driver_ports} {driver}
{load_lines}
.control
set num_threads=1
option temp={temp}

* each input edge from the DC operating point of its starting level
alter @vin[pwl] = [ {pwl_rise} ]
tran {step} {stop} 0 {step}
meas tran delay_on_rise trig v(in) val={vin_rise} rise=1 targ v(out) val={vout_on_rise} {edge_on_rise}=1
echo "vicorner {edge_on_rise} = $&delay_on_rise"

alter @vin[pwl] = [ {pwl_fall} ]
tran {step} {stop} 0 {step}
meas tran delay_on_fall trig v(in) val={vin_fall} fall=1 targ v(out) val={vout_on_fall} {edge_on_fall}=1
echo "vicorner {edge_on_fall} = $&delay_on_fall"
.endc
.end
