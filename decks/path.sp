* vicorner path bench: {path} from {input} to {output} of {netlist_file}
.lib cornerMOSlv.lib {section}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
VHI hi 0 {vdd}
VLO lo 0 0
VIN {input_node} 0 pwl(0 0 1n 0)
{side_sources}

* every instance of the netlist, wired as it says
{instances}

* every output port
{loads}
.control
set num_threads=1
option temp={temp}

* each input edge from the DC operating point of its starting level
alter @vin[pwl] = [ {pwl_rise} ]
tran {step} {stop} 0 {step}
{measures_rise}

alter @vin[pwl] = [ {pwl_fall} ]
tran {step} {stop} 0 {step}
{measures_fall}
.endc
.end
