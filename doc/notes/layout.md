# Ladder array layout

The ladder array is drawn by layout/ladder_array.py with klayout.db alone. `make layout` writes build/gds/ladder_array.gds, and `make layout-png` redraws doc/ladder_array_layout.png from it. The block is 514.5 um wide and 276.9 um high (142,450 um2).

![Ladder array layout](../ladder_array_layout.png)

## Floorplan

Every resistor is a vertical res_high_po stripe 5.73 um wide on a 6.53 um pitch, and all stripes share one rpm, psdm and npc field. From left to right the array holds two dummy stripes, the feedback cell of INP, 22 leg cells, the feedback cell of INM and two dummy stripes. The leg cells alternate between ladder P and ladder M, and the bits are folded so that the most significant bits sit in the middle:

    FP  T 1 3 5 7 9 9 8 6 4 2 0  FM      (each bit is a P cell followed by an M cell)

A row of short dummy stripes (4 um marker, same width and orientation) runs above and below the array, so every unit has a neighbour on all four sides. Both ends of every dummy are tied to VSSA.

Above the array lies a routing channel with one metal2 track per net (INP, INM, OUTM, OUTP, tapp0 to tapp8, tapm0 to tapm8, VSSA). The driver row sits above the channel, and the two MIM capacitors sit above their feedback cells.

| Layer | Use |
| --- | --- |
| li1, metal1 | resistor heads, straps between neighbouring heads, stubs from top heads to the channel, device fingers, tap strips |
| metal2 | channel tracks, driver rows (leg, VREFH, VREFL) |
| metal3 | links from bottom heads over the array to the channel, leg spines from the array to the drivers, gate inputs, Cf bottom plate |
| metal4 | Cf top plate and its drop to the INP or INM track |

## Unit cell

A leg cell is 19.59 um wide and holds three stripes in the same orientation. The first stripe (R') carries the leg at its top and the mid node at its bottom, the second (R') runs from the mid node back up to the tap, and the third (R) runs from the tap down to the next lower tap. The mid node is a metal1 strap between the bottom heads. Bit 0 and the termination have no series unit, so their third stripe is a dummy.

The driver of the leg sits directly above its cell, with its fingers upright. From left to right it holds a p+ tap column, the nfet_01v8_lvt (one finger of 36 um, l=0.15) and the pfet_01v8 (4 fingers of 48.75 um, l=0.18) in its own well with an n+ tap column on the far side. A poly bar below the devices and another above them join all 5 gates. Both bars are strapped with li1 and contacted to the metal3 gate input (D[i] or DN[i]), so every finger is fed from both ends, and the gate input leaves at the top edge. The dummy drivers of the terminations have their gates strapped to VREFH.

Metal2 rows cross the fingers every 1 um in the order leg, VREFH, leg, VREFL. A leg row spans one driver and lands on the leg spine, and the VREFH and VREFL rows run along the whole driver row. Each row takes a via1 on every stripe of its own net, so the current of a finger runs at most a few um along its own metal1.

A feedback cell holds four R stripes: Rf1 (output to summing node), Rf2 and Rf3 (output to summing node through rfp or rfm) and Rs (summing node to VSSA).

| Unit | Marker | Extracted l |
| --- | --- | --- |
| R (series, Rf, Rs, full dummies) | 5.73 x 175.25 um | 175.25 |
| R' (legs) | 5.73 x 175.075 um | 175.075 |
| Ring dummy | 5.73 x 4 um | 4 |

Magic takes a unit's length from its poly-resistor marker, and LVS compares sizes only within 1%, so a swap of R and R' would pass LVS. You must therefore check the extracted l of every unit against the schematic after any change (build/extracted/ladder_array.spice). In the current layout the 44 R' and 26 active R units match the schematic unit for unit, and the 8 full-length and 156 ring dummies are shorted to VSSA.

## Supplies and substrate

VSSA is the only net that touches the substrate. A p+ tap runs under the VSSA track across the full width, and the edge columns of metal1 tie it to the bottom VSSA bar and to the dummy ring. VREFL reaches only the NMOS sources. The p+ tap column beside each NMOS drops on metal1 to the VSSA tap, and the n+ tap column of each PMOS well is on the VREFH rows.

The Cf size is held by CF_W and CF_L at the top of the script and must equal XCFP and XCFM in the schematic. The driver row sets the height of the block as long as CF_L stays under 49 um.

## Driver fingers

Magic extracts every finger as a transistor of its own, and every bench of signoff/ascr2r.toml simulates the array from its extraction. The drivers were first drawn as 30 PMOS fingers of 6.5 um and 6 NMOS fingers of 6 um, which gave 792 transistors. With 4 PMOS fingers of 48.75 um and one NMOS finger of 36 um the extraction holds 110, five for each of the 22 drivers. The on-resistance at tt_27C_1v80 (ladder bench, extracted array) moved from 19.76 and 20.02 Ohm (P and N) to 19.76 and 19.88 Ohm, well inside the 0.2 Ohm that would call for new R' lengths. The block grew by 32.4 um in height.

| Array in the carry bench | CPU time |
| --- | --- |
| Extracted, 36 fingers for each driver | 7 min 50 s |
| Extracted, 5 fingers for each driver | 3 min 11 s |
| Schematic | 2 min 15 s |

The figures are the user and system time of `signoff sim signoff/ascr2r.toml carry --corner tt_27C_1v80` (10 mismatch samples, `--schematic` for the last row), run one after the other on a shared machine. Repeated runs of the same command differ by up to a third, but the order never changed. A drawing with 6 PMOS fingers of 32.5 um takes 6,560 um2 less and about 15 % more CPU time than the one above.

## Verification

| Check | Result | Run |
| --- | --- | --- |
| DRC, KLayout deck (one thread) and Magic | 0 violations | `signoff run signoff/ladder_array.toml` |
| LVS | 116 devices and 27 ports match | same run |
| Wiring capacitance (C only) | 4340 fF in total (2180 fF on VREFH), 81.4 fF on INP and on INM | same run, summed from the extracted netlist |
| Area | 142,450 um2 (limit 150,000) | same run |
| Reference current at codes 341 and 682 | 455.6 uA (limit 460) | ladder bench, extracted array, tt_27C_1v80 |
| Fault ladder_p_m_short | caught by LVS | LVS of the drawing with tests/faults/layout_short.patch applied |
| Full-scale error | -0.0670 % | fullscale bench, extracted array, tt_27C_1v80 |

The full-scale error is the same on the schematic (-0.0670 % at tt_27C_1v80) because the bench is a DC one and the extraction adds only capacitance. With the extracted array it is -0.0839 % at ss_n40C_1v62 and -0.1256 % at ff_105C_1v98. The full 1024-code ladder bench gives the same 455.6 uA on the extracted array at tt_27C_1v80, but it takes 272 s, so the sign-off uses the four-code bench.

## Failures met

**Resistor heads drawn across the array.** The first build passed the head's y span where the x extent belonged, so poly ran through the drivers. DRC reported thousands of errors, and LVS found every gate input on the substrate. The head geometry now gives each box its corners explicitly.

**Merged vias on the VSSA track.** The stubs of dummy and Rs heads placed via1 pairs onto the VSSA track, where the tap's own via1 row already was, and some of them merged (via.1a_b, via.2). The VSSA stubs now end on the tap's metal1 strip without vias.

**Area row without a bench.** The spec check refuses a configuration whose rows no bench measures, so the configuration also holds the reference-current row of the ladder bench. That bench first swept all 1024 codes, which took 272 s on the extracted array. It now solves only codes 0, 341, 511, 512, 682 and 1023 and runs in about 10 s. Its first six-code version left the unsolved codes of its current vector at the values that `vector(1024)` fills in (0 to 1023), so the largest current read 1.02e9 uA. The vectors now start at zero.

**Ideal capacitors in the schematic.** LVS refused CWP and CWM, the 50 fF routing estimates on INP and INM. They were removed from circuits/ladder_array.spice, since the extracted wiring now stands for them.

**Reference label on an empty row.** Once the PMOS was taller than the NMOS, the first VREFL row lay below the NMOS and took no via, yet it carried the VREFL label. LVS then found the 22 NMOS sources on a net of their own. Rows that miss their own device are now left out.

**Cf resized.** After XCFP and XCFM were changed to 17.31 x 17.31 um, LVS reported an area of 299.64 um2 in the schematic against 294.81 um2 in the layout. CF_W and CF_L were set to 17.31.
