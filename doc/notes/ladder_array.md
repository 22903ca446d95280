# ladder_array

The block contains both 10-bit R-2R ladders, their 22 drivers, the two feedback networks and the two level-shift resistors of the ascr2r DAC. Every resistor is its own res_high_po instance of width 5.73 um, so the klayout script can draw the block as one interleaved unit array.

## Design

Ladder P drives summing node INP and ladder M drives INM. Leg i of ladder P is driven by DN[i] and sits at VREFH when CODE[i] = 1. Leg i of ladder M is driven by D[i]. The open-circuit output of ladder P is VREFL + (VREFH - VREFL) N/1024 with a Thevenin resistance of R.

Each 2R leg is two shortened units R' in series with the on-resistance Ron of its driver. The termination leg of each ladder has a dummy driver with its gate at VREFH, so its output sits at VREFL through the same Ron. R' = R - Ron/2, which makes every leg equal to 2R at tt. The derivation is in the netlist comments.

| Element | Device | Value at tt 27 C |
| --- | --- | --- |
| R (series, Rf, Rs) | res_high_po w=5.73 l=175.25 | 9999.5 Ohm, 1004 um2 |
| R' (legs) | res_high_po w=5.73 l=175.075 | 9989.6 Ohm, 1003 um2 |
| Driver PMOS | pfet_01v8 w=195 l=0.18 nf=30 | 19.75 Ohm |
| Driver NMOS | nfet_01v8_lvt w=36 l=0.15 nf=6 | 20.02 Ohm |
| Rf | R parallel 2R (3 units) | 6.67 kOhm |
| Cf | cap_mim_m3_1 17.17 x 17.17 um | 0.60 pF |
| Rs | 1 unit, summing node to VSSA | 10.0 kOhm |

The regular-Vt PMOS is used because its Ron moves against the leg in the opposite direction to the lvt NMOS across the ss and ff corners. The PMOS length is 0.18 um because a 0.15 um device leaks about 14 uA per driver at ff 105 C. The driver gate load is about 0.39 pF, and one buf_4 charges it with a 1.1 ns rise (10 to 90 %).

Cf is sized for a summing-node capacitance of 0.8 pF, so Rf Cf = (R || Rs) Csum = 4 ns. Cf must be retuned once the amplifier's input capacitance is measured. A 50 fF routing estimate is placed on each summing node.

## Testbench

benches/ladder.sp holds INP and INM at (5/7) VDD/2 and OUTP and OUTM at VDD/2, and solves codes 0, 341, 511, 512, 682 and 1023 through 50 Ohm sources. The transfer is taken as Rf times the current into each summing-node source, with Rf measured from the output source currents. You can run it with:

    signoff sim signoff/ascr2r.toml ladder --corner tt_27C_1v80

The bench prints `Error:` when a ladder has the wrong polarity or the differential span is more than 2 % from (4/3)(VREFH - VREFL)(1023/1024).

## Results

Schematic, no mismatch, benches/ladder.sp through signoff sim, when it still swept all 1024 codes (the INL and mean current rows below come from that sweep). The array is now drawn, and the sign-off simulates its extraction.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
| --- | --- | --- | --- |
| ron_p_ohm | 19.76 | 24.83 | 17.32 |
| ron_n_ohm | 20.02 | 18.78 | 21.43 |
| ron_pct | 0.099 | 0.099 | 0.108 |
| carry_lsb | 0.9995 | 0.988 | 0.980 |
| span_error_pct | -0.0001 | -0.002 | -0.004 |
| inl_lsb | 0.0003 | 0.006 | 0.011 |
| ladder_current_ua (code 341 or 682) | 455.6 | 371.4 | 562.7 |
| ladder_current_zero_ua | 175.4 | 143.0 | 218.0 |
| ladder_current_mean_ua | 375.6 | 306.2 | 464.3 |

The ladder current is the current drawn from VREFH by both ladders. The Ron drift against the leg, 0.011 LSB/Ohm for the PMOS plus 0.006 LSB/Ohm for the NMOS, is about +0.011 LSB at ss and +0.016 LSB at ff, with the leg scaled by the kit's res_high_po corner and temperature coefficient.

The drawn array is described in its layout note.
