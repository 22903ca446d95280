# Ladder array layout

The ladder array is drawn by layout/ladder_array.py with klayout.db alone. `make layout` writes build/gds/ladder_array.gds, and `make layout-png` redraws doc/ladder_array_layout.png from it. The block is 400.8 um wide and 327.3 um high (131,190 um2).

![Ladder array layout](../ladder_array_layout.png)

## Floorplan

Every resistor is a vertical res_high_po stripe 3.5 um wide on a 4.3 um pitch, and all stripes share one rpm, psdm and npc field. The field has 92 columns, and each column holds a lower unit (row A) and an upper unit (row B), 1 um apart between their heads. From left to right the array holds:

| Columns | Contents |
| --- | --- |
| 1 | dummy column |
| 2 | Rf and Rs of INP |
| 4 | series 7R of ladder P (7 units and a dummy) |
| 11 | binary section of ladder P, outer edge first: T, 0, series, 1, 2, series, 3, 4, series, 5, 6 |
| 56 | 14 unary legs, 4 columns each, in the switching order below |
| 18 | the mirror image for ladder M: binary section, 7R, Rf and Rs of INM, dummy column |

A binary leg column holds its two R' units, joined across the gap, from the leg's driver at the bottom of row A to its tap at the top of row B. A series column holds two units between three taps. A unary leg is a serpentine of eight R' units over four columns, with its driver end at the bottom of row A in its first column and its summing-node end at the bottom of row A in its last column.

A row of short dummy stripes (4 um marker) runs above and below the field, and with the dummy columns at both edges every unit has a neighbour on all four sides. Both ends of every dummy are tied to VSSA.

Above the field lies a routing channel with one metal2 track per net (INP, INM, OUTM, OUTP, tapp0 to tapp6, tapm0 to tapm6, VSSA). Above it lies a zone for the jogs of the leg spines, then the driver row with the two MIM capacitors at its outer ends, over the feedback columns.

| Layer | Use |
| --- | --- |
| li1, metal1 | resistor heads, straps between neighbouring heads and across the gap, stubs from the top heads of row B to the channel, device fingers, tap strips |
| metal2 | channel tracks, driver rows (leg, VREFH, VREFL) |
| metal3 | links from the other heads over the field to the channel (three places per column, 1.1 um apart), leg spines and their jogs, gate inputs, Cf bottom plate |
| metal4 | Cf top plate and its drop to the INP or INM track |

## Switching order

The unary legs are placed in leg pitches from the array's centre, positive towards ladder M's binary section. Ladder P's leg j and ladder M's leg j switch on the same code edge (U[j] rises as UN[j] falls), so they sit at mirror images. Along each ladder the legs alternate sides from the centre out, so that a linear gradient cancels in pairs, and in OUTP - OUTM it leaves the same constant at every count.

| j | Ladder P leg (gate UN[j]) | Ladder M leg (gate U[j]) |
| --- | --- | --- |
| 0 | +0.5 | -0.5 |
| 1 | -1.5 | +1.5 |
| 2 | +2.5 | -2.5 |
| 3 | -3.5 | +3.5 |
| 4 | +4.5 | -4.5 |
| 5 | -5.5 | +5.5 |
| 6 | +6.5 | -6.5 |

From left to right the legs are therefore M6, P5, M4, P3, M2, P1, M0, P0, M1, P2, M3, P4, M5, P6.

## Drivers

Each driver sits over its leg, with its fingers upright. From left to right it holds a p+ tap column, the nfet_01v8_lvt and the pfet_01v8 in its own well with an n+ tap column on the far side. A binary driver has one NMOS finger of 36 um and four PMOS fingers of 48.75 um (9.9 um wide), and a unary driver one NMOS finger of 9 um and one PMOS finger of 48.75 um (8.5 um wide), centred on the same rows. Poly bars below and above the devices join the gates and are contacted to the metal3 gate input, which leaves at the top edge. Metal2 rows cross the fingers every 1 um in the order leg, VREFH, leg, VREFL. The VREFH and VREFL rows run along the whole driver row, and every unary NMOS is crossed by two VREFL rows.

Eight binary drivers need 87 um, more than the 47 um of their binary columns, so the drivers are placed from each outer end towards the centre, each over its leg where there is room and otherwise pushed inwards. A spine whose driver moved away from it jogs on metal3 in the zone under the driver row. The innermost jog is the lowest. A jog can only pass the leg of a driver that sits further in, and that driver's spine then lies beyond the jog's end, so that spine jogs too, on a lower level, and no two spines cross. The jogs take 13 levels on a 0.8 um pitch. The script asserts that no jog crosses the centre and that the two halves do not overlap.

## Feedback cells

Each feedback cell holds four R units in two columns: Rf1 (output to summing node), Rf2 and Rf3 (output to summing node through rfp or rfm) and Rs (summing node to VSSA). Cf sits above them in the driver row, and its two drops run down in the gaps between columns, where no link passes. The Cf size is held by CF_W and CF_L at the top of the script and must equal XCFP and XCFM in the schematic. The driver row sets the height of the block as long as CF_L stays under 49.75 um.

## Unit lengths

| Unit | Marker | Extracted l | Count |
| --- | --- | --- | --- |
| R (series, 7R, Rf, Rs, full dummies) | 3.5 x 106.56 um | 106.56 | 34 active, 6 dummies |
| R' (legs) | 3.5 x 106.455 um | 106.455 | 144 |
| Ring dummy | 3.5 x 4 um | 4 | 184 |

Magic takes a unit's length from its poly-resistor marker, and LVS compares sizes only within 1% and not resistor bodies at all, so a swap of R and R' would pass LVS. You must therefore check the extracted l of every unit against the schematic after any change. The check used here walks build/extracted/ladder_array.spice and circuits/ladder_array.spice from every labelled net through the unnamed chain nodes to the next labelled net, and compares the sorted unit lengths of each of the 50 chains. In the current layout all 178 units match the schematic unit for unit, and a schematic with one R' of unary leg 3 changed to 106.56 was reported as a mismatch on the chain from ulegp3 to INP.

## Supplies and substrate

VSSA is the only net that touches the substrate. A p+ tap runs under the VSSA track across the full width, and the edge columns of metal1 tie it to the bottom VSSA bar and to the dummy ring. VREFL reaches only the NMOS sources. The p+ tap column beside each NMOS drops on metal1 to the VSSA tap, and the n+ tap column of each PMOS well is on the VREFH rows.

## Verification

| Check | Result | Run |
| --- | --- | --- |
| DRC, KLayout deck (one thread) and Magic | 0 violations | `signoff run signoff/ladder_array.toml`, commit 26888dc |
| LVS | pass | same run |
| Wiring capacitance (C only) | 5253 fF in total (2331 fF on VREFH), 278 fF on INP and 279 fF on INM | same run, summed from build/extracted/ladder_array.spice |
| Area | 131,190 um2 (limit 150,000) | same run |
| Reference current at codes 42 and 981 | 405.5 uA (limit 460) | same run, ladder bench at tt_27C_1v80 |
| Feedback factor up to 30 MHz | at least 0.9856 of DC, no lag | same run, summing-node bench at three corners |
| Fault ladder_p_m_short | caught by LVS | same run, tests/faults/layout_short.patch |

The extracted array gives the same DC figures as the schematic in the ladder bench, because the bench is a DC one, the extraction adds only capacitance and the unit lengths agree.

## Failures met

No DRC or LVS error was met in the drawing of the segmented array. The failures of the first release's drawing are kept below, because their causes still apply to the script.

**Resistor heads drawn across the array.** The first build passed the head's y span where the x extent belonged, so poly ran through the drivers. DRC reported thousands of errors, and LVS found every gate input on the substrate. The head geometry now gives each box its corners explicitly.

**Merged vias on the VSSA track.** The stubs of dummy and Rs heads placed via1 pairs onto the VSSA track, where the tap's own via1 row already was, and some of them merged (via.1a_b, via.2). The VSSA stubs now end on the tap's metal1 strip without vias, and the metal3 links of VSSA land on the track with via2.

**Area row without a bench.** The spec check refuses a configuration whose rows no bench measures, so the configuration also holds the reference-current row of the ladder bench, which solves only the codes that its rows need. A version that left the unsolved codes of its current vector at the values that `vector(1024)` fills in (0 to 1023) read a largest current of 1.02e9 uA. The vectors now start at zero.

**Ideal capacitors in the schematic.** LVS refused the 50 fF routing estimates on INP and INM, so they are left out of circuits/ladder_array.spice, and the extracted wiring stands for them.

**Reference label on an empty row.** Once the PMOS was taller than the NMOS, the first VREFL row lay below the NMOS and took no via, yet it carried the VREFL label. LVS then found the NMOS sources on a net of their own. Rows that miss their own device are left out.

**Cf resized.** After the schematic's Cf changed, LVS reported an area of 299.64 um2 in the schematic against 294.81 um2 in the layout. CF_W and CF_L must follow XCFP and XCFM.
