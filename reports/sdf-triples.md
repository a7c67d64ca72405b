# SDF triples

Made by `vicorner sdf --netlist synth/corner_block_mapped.v --corners cold_lowsupply,typ_1p20V_25C,hot_lowsupply --typ typ_1p20V_25C -o build/sdf/corner_block_triples.sdf --report reports/sdf-triples.md`. Every value of the merged file is `(min:typ:max)`, where min is the least and max the greatest of the three corners' values of that entry and edge, and typ is the value of typ_1p20V_25C. No corner name decides min or max.

| corner | single-corner file | library | library comment |
|---|---|---|---|
| cold_lowsupply | build/sdf/corner_block/cold_lowsupply.sdf | build/lib/vicorner_sg13g2_cold_lowsupply.lib | vicorner 0.1.0: predicted for cold_lowsupply (ss, 1.08 V, -40 C) from ngspice runs at the ss anchors 1.215 V 55 C, 1.08 V 55 C, 1.35 V 55 C, 1.08 V -40 C, 1.08 V 150 C, 1.215 V -40 C, 1.215 V 150 C, 1.35 V -40 C, 1.35 V 150 C |
| typ_1p20V_25C | build/sdf/corner_block/typ_1p20V_25C.sdf | build/lib/vicorner_sg13g2_typ_1p20V_25C.lib | vicorner 0.1.0: predicted for typ_1p20V_25C (tt, 1.2 V, 25 C) from ngspice runs at the tt anchors 1.35 V 55 C, 1.2 V 55 C, 1.5 V 55 C, 1.2 V -40 C, 1.2 V 150 C, 1.35 V -40 C, 1.35 V 150 C, 1.5 V -40 C, 1.5 V 150 C |
| hot_lowsupply | build/sdf/corner_block/hot_lowsupply.sdf | build/lib/vicorner_sg13g2_hot_lowsupply.lib | vicorner 0.1.0: predicted for hot_lowsupply (ss, 1.08 V, 150 C) from ngspice runs at the ss anchors 1.215 V 55 C, 1.08 V 55 C, 1.35 V 55 C, 1.08 V -40 C, 1.08 V 150 C, 1.215 V -40 C, 1.215 V 150 C, 1.35 V -40 C, 1.35 V 150 C |

The merged file holds 92 values (rise and fall of 46 entries). Each agrees with the three single-corner files as read back from disk (92 values, `sdf::check_triples`), and OpenSTA's `read_sdf` of the merged file gives its min fields in min analysis and its max fields in max analysis within 1 ps (92 values).

## Where the maxima come from

A value equal at two corners counts for each.

| corner | values whose max is this corner's |
|---|---|
| cold_lowsupply | 81 of 92 |
| typ_1p20V_25C | 0 of 92 |
| hot_lowsupply | 11 of 92 |

These arcs and edges take their max from the coldest corner, cold_lowsupply, at the instances counted. A timing engineer who takes the cold corner as the fast one misses them.

| cell | entry | edge | instances with the max at cold_lowsupply | instances |
|---|---|---|---|---|
| sg13g2_a22oi_1 | `COND A1==1'b0 && A2==1'b0 && B1==1'b1 IOPATH B2 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b0 && A2==1'b0 && B1==1'b1 IOPATH B2 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b0 && A2==1'b0 && B2==1'b1 IOPATH B1 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b0 && A2==1'b0 && B2==1'b1 IOPATH B1 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b0 && A2==1'b1 && B1==1'b1 IOPATH B2 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b0 && A2==1'b1 && B1==1'b1 IOPATH B2 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b0 && A2==1'b1 && B2==1'b1 IOPATH B1 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b0 && A2==1'b1 && B2==1'b1 IOPATH B1 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b1 && A2==1'b0 && B1==1'b1 IOPATH B2 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b1 && A2==1'b0 && B1==1'b1 IOPATH B2 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b1 && A2==1'b0 && B2==1'b1 IOPATH B1 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b1 && A2==1'b0 && B2==1'b1 IOPATH B1 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b1 && B1==1'b0 && B2==1'b0 IOPATH A2 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b1 && B1==1'b0 && B2==1'b0 IOPATH A2 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b1 && B1==1'b0 && B2==1'b1 IOPATH A2 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b1 && B1==1'b0 && B2==1'b1 IOPATH A2 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b1 && B1==1'b1 && B2==1'b0 IOPATH A2 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A1==1'b1 && B1==1'b1 && B2==1'b0 IOPATH A2 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A2==1'b1 && B1==1'b0 && B2==1'b0 IOPATH A1 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A2==1'b1 && B1==1'b0 && B2==1'b0 IOPATH A1 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A2==1'b1 && B1==1'b0 && B2==1'b1 IOPATH A1 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A2==1'b1 && B1==1'b0 && B2==1'b1 IOPATH A1 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `COND A2==1'b1 && B1==1'b1 && B2==1'b0 IOPATH A1 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `COND A2==1'b1 && B1==1'b1 && B2==1'b0 IOPATH A1 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `IOPATH A1 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `IOPATH A1 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `IOPATH A2 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `IOPATH A2 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `IOPATH B1 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `IOPATH B1 Y` | rise | 1 | 1 |
| sg13g2_a22oi_1 | `IOPATH B2 Y` | fall | 1 | 1 |
| sg13g2_a22oi_1 | `IOPATH B2 Y` | rise | 1 | 1 |
| sg13g2_mux2_1 | `COND A0==1'b0 && A1==1'b1 IOPATH S X` | fall | 1 | 1 |
| sg13g2_mux2_1 | `COND A0==1'b0 && A1==1'b1 IOPATH S X` | rise | 1 | 1 |
| sg13g2_mux2_1 | `COND A0==1'b0 && S==1'b1 IOPATH A1 X` | fall | 1 | 1 |
| sg13g2_mux2_1 | `COND A0==1'b0 && S==1'b1 IOPATH A1 X` | rise | 1 | 1 |
| sg13g2_mux2_1 | `COND A0==1'b1 && A1==1'b0 IOPATH S X` | fall | 1 | 1 |
| sg13g2_mux2_1 | `COND A0==1'b1 && A1==1'b0 IOPATH S X` | rise | 1 | 1 |
| sg13g2_mux2_1 | `COND A0==1'b1 && S==1'b1 IOPATH A1 X` | fall | 1 | 1 |
| sg13g2_mux2_1 | `COND A0==1'b1 && S==1'b1 IOPATH A1 X` | rise | 1 | 1 |
| sg13g2_mux2_1 | `COND A1==1'b0 && S==1'b0 IOPATH A0 X` | fall | 1 | 1 |
| sg13g2_mux2_1 | `COND A1==1'b0 && S==1'b0 IOPATH A0 X` | rise | 1 | 1 |
| sg13g2_mux2_1 | `COND A1==1'b1 && S==1'b0 IOPATH A0 X` | fall | 1 | 1 |
| sg13g2_mux2_1 | `COND A1==1'b1 && S==1'b0 IOPATH A0 X` | rise | 1 | 1 |
| sg13g2_mux2_1 | `IOPATH A0 X` | fall | 1 | 1 |
| sg13g2_mux2_1 | `IOPATH A0 X` | rise | 1 | 1 |
| sg13g2_mux2_1 | `IOPATH A1 X` | fall | 1 | 1 |
| sg13g2_mux2_1 | `IOPATH A1 X` | rise | 1 | 1 |
| sg13g2_mux2_1 | `IOPATH S X` | fall | 1 | 1 |
| sg13g2_mux2_1 | `IOPATH S X` | rise | 1 | 1 |
| sg13g2_nand3b_1 | `IOPATH A_N Y` | fall | 1 | 1 |
| sg13g2_nand3b_1 | `IOPATH A_N Y` | rise | 1 | 1 |
| sg13g2_nand3b_1 | `IOPATH B Y` | fall | 1 | 1 |
| sg13g2_nand3b_1 | `IOPATH B Y` | rise | 1 | 1 |
| sg13g2_nand3b_1 | `IOPATH C Y` | fall | 1 | 1 |
| sg13g2_nand3b_1 | `IOPATH C Y` | rise | 1 | 1 |
| sg13g2_o21ai_1 | `COND A1==1'b0 && A2==1'b1 IOPATH B1 Y` | fall | 1 | 1 |
| sg13g2_o21ai_1 | `COND A1==1'b1 && A2==1'b1 IOPATH B1 Y` | fall | 1 | 1 |
| sg13g2_o21ai_1 | `IOPATH A1 Y` | rise | 1 | 1 |
| sg13g2_xor2_1 | `COND A==1'b0 IOPATH B X` | fall | 2 | 2 |
| sg13g2_xor2_1 | `COND A==1'b0 IOPATH B X` | rise | 2 | 2 |
| sg13g2_xor2_1 | `COND A==1'b1 IOPATH B X` | fall | 1 | 2 |
| sg13g2_xor2_1 | `COND A==1'b1 IOPATH B X` | rise | 2 | 2 |
| sg13g2_xor2_1 | `COND B==1'b0 IOPATH A X` | fall | 2 | 2 |
| sg13g2_xor2_1 | `COND B==1'b0 IOPATH A X` | rise | 2 | 2 |
| sg13g2_xor2_1 | `COND B==1'b1 IOPATH A X` | fall | 2 | 2 |
| sg13g2_xor2_1 | `COND B==1'b1 IOPATH A X` | rise | 2 | 2 |
| sg13g2_xor2_1 | `IOPATH A X` | fall | 2 | 2 |
| sg13g2_xor2_1 | `IOPATH A X` | rise | 2 | 2 |
| sg13g2_xor2_1 | `IOPATH B X` | fall | 2 | 2 |
| sg13g2_xor2_1 | `IOPATH B X` | rise | 1 | 2 |

## Negative values

No value of the merged file is negative.
