# Model

The model takes every parameter from one ngspice run of the analog top, because ngspice draws mismatch in netlist order and a ladder-only deck would get other unit values under the same seed. The ladders' conductances are not read from the netlist but recovered by KCL from node voltages, which works on the extracted array, where devices are renumbered and only the nets `legpN`, `legpt`, `tappN`, INP and their M counterparts are labelled.

## KCL extraction

At each operating point, the ten taps of a ladder (tap 9 being the summing node) give ten equations that are linear in the 22 unknown conductances (ten legs, nine series, the terminating leg, Rf and Rs). The midpoint between the two R' of a leg is not labelled, so the pair is one unknown. Thirteen points give 130 equations whose null vector is the set of conductances up to a common scale. The columns are normalized before the SVD, and at tt the null vector's singular value is below 1e-6 of the largest while the next is 0.04, so the ratios are well defined. The scale is fixed by the current from VREFH, although the transfer does not depend on it. At tt without mismatch this reads R' pairs of 19978.1 Ohm, series resistors of 9999.0 Ohm, Rf of 6666.0 Ohm and driver on-resistances of 19.75 Ohm (PMOS) and 20.02 Ohm (NMOS), in line with the ladder note.

A leg's state is read from its node (above VREFH/2 is high), and the code bit that drives it is found from the states at the thirteen codes. The model therefore follows a slip in the predriver wiring instead of assuming the schematic's order.

## Operating points by one transient

Every `op` of the analog top starts afresh with gmin stepping, even after `alter` of the code sources without `reset`, at about 5 s a code and 9 s at codes 511 and 512. A DC sweep of a selector that moved the codes through PWL functions also fell back to gmin stepping at every point. The bench instead steps the codes in one transient, 300 ns a code with 2 ns edges, and reads the points at the end of each hold, where a PWL corner puts a time point. Code 0 is the transient's own operating point. The whole transient takes about 15 s at tt.

## Failures met and mended

**Trapezoidal ringing read as conductance.** With the default trapezoidal integration, the capacitor currents at the taps kept ringing at the ends of the holds, and KCL took them for resistor currents. The recovered leg 9 of ladder P read 19943 Ohm instead of 19978 Ohm, and the model's carry differed from the transistors' by 0.0014 LSB. Loosening reltol or trtol to save time made it worse (up to 0.25 LSB). The transient now uses Gear integration, which damps the ringing, so reltol can be loosened to 1e-3 and trtol raised to 20 for the transient alone. The carry difference is then 0.0001 LSB at tt.

**Noise operating point with the loose reltol.** With reltol at 1e-3, the operating point of the .noise at code 512 failed gmin and source stepping and took the transient fallback, which cost 13 s more. The bench restores the header's reltol before the .noise.

## CPU time

One run at tt without mismatch took 45 to 51 s of user time (ngspice and Python), measured with `signoff sim` and with `/usr/bin/time` while the machine carried other simulations. About 5 s is the transient's operating point, 15 s the transient, 4 s the .ac at code 0 and 12 s the .noise at code 512, whose operating point needs true gmin stepping.

## Planted fault

`tests/faults/code_bits_exchanged.patch` exchanges the inputs of the D predrivers of bits 7 and 8 in the analog top. Codes 0, 511, 512 and 1023 keep bits 7 and 8 equal, so the span and the common mode are untouched and the bench does not refuse the run. On a copy of the project with the patch, the model bench at tt_27C_1v80 without mismatch printed inl_lsb = 64.0 and dnl_lsb = 128, while carry_difference_lsb stayed at 0.0003.
