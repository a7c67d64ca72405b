# SDF triples

Made by `vicorner sdf --netlist synth/corner_block_mapped.v --corners slow_1p35V_125C,typ_1p20V_25C,typ_1p50V_25C --typ typ_1p20V_25C -o build/sdf/corner_block_triples.sdf --report reports/sdf-triples.md`. Every value of the merged file is `(min:typ:max)`, where min is the least and max the greatest of the three corners' values of that entry and edge, and typ is the value of typ_1p20V_25C. No corner name decides min or max.

| corner | single-corner file | library | library comment |
|---|---|---|---|
| slow_1p35V_125C | build/sdf/corner_block/slow_1p35V_125C.sdf | build/lib/vicorner_sg13g2_slow_1p35V_125C.lib | vicorner 0.1.0: predicted for slow_1p35V_125C (ss, 1.35 V, 125 C) from ngspice runs at the ss anchors 1.215 V 55 C, 1.08 V 55 C, 1.35 V 55 C, 1.08 V -40 C, 1.08 V 150 C, 1.215 V -40 C, 1.215 V 150 C, 1.35 V -40 C, 1.35 V 150 C |
| typ_1p20V_25C | build/sdf/corner_block/typ_1p20V_25C.sdf | build/lib/vicorner_sg13g2_typ_1p20V_25C.lib | vicorner 0.1.0: predicted for typ_1p20V_25C (tt, 1.2 V, 25 C) from ngspice runs at the tt anchors 1.35 V 55 C, 1.2 V 55 C, 1.5 V 55 C, 1.2 V -40 C, 1.2 V 150 C, 1.35 V -40 C, 1.35 V 150 C, 1.5 V -40 C, 1.5 V 150 C |
| typ_1p50V_25C | build/sdf/corner_block/typ_1p50V_25C.sdf | build/lib/vicorner_sg13g2_typ_1p50V_25C.lib | vicorner 0.1.0: predicted for typ_1p50V_25C (tt, 1.5 V, 25 C) from ngspice runs at the tt anchors 1.35 V 55 C, 1.2 V 55 C, 1.5 V 55 C, 1.2 V -40 C, 1.2 V 150 C, 1.35 V -40 C, 1.35 V 150 C, 1.5 V -40 C, 1.5 V 150 C |

The merged file holds 92 values (rise and fall of 46 entries). Each agrees with the three single-corner files as read back from disk (92 values, `sdf::check_triples`), and OpenSTA's `read_sdf` of the merged file gives its min fields in min analysis and its max fields in max analysis within 1 ps (92 values).

## Where the maxima come from

A value equal at two corners counts for each.

| corner | values whose max is this corner's |
|---|---|
| slow_1p35V_125C | 23 of 92 |
| typ_1p20V_25C | 71 of 92 |
| typ_1p50V_25C | 0 of 92 |

No one corner is the coldest, so no arc is named for it.

## Negative values

No value of the merged file is negative.
