* vicorner arc bench: {cell}, related pin {related_pin} to output {output_pin}, side state {state}
* Template of vicorner (decks/arc.sp), rendered by src/deck.rs. The related pin is driven by a
* straight rail-to-rail ramp (PWL source VIN), the other inputs sit at their side state, the
* output drives an ideal capacitor CLOAD. Each grid point sets temperature, supply, side
* levels, ramp and load with `option temp` and `alter` before its transient.
.lib cornerMOSlv.lib {section}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
VIN {related_node} 0 pwl(0 0 1n 0)
{side_sources}
XDUT {ports} {cell}
CLOAD {output_node} 0 {load_f}
.end
