# comparator

The comparator watches OUTP - OUTM during calibration. A static preamplifier drives a StrongARM latch, whose decision an SR latch holds through the precharge. Input switches in front of the preamplifier connect the outputs straight (SWAP low), exchanged (SWAP high) or not at all (CONNECT low). The calibration reads the decision as COMP XOR SWAP, so every offset behind the switches changes sign with SWAP and drops out of the midpoint of the two searches.

## Ports

| Port | Direction | Function |
|---|---|---|
| VINP, VINM | in | OUTP and OUTM of the DAC |
| CLK | in | Strobe, from the COMP_CLK predriver. High evaluates, low precharges |
| SWAP | in | Low connects VINP to the + side, high exchanges the inputs |
| CONNECT | in | High closes the input switches and turns the preamplifier on |
| OUT | out | High when the + side was higher at the last strobe, held through the precharge |
| IBIAS | in | Preamplifier tail, the bias block's IB_CMP sink (10.5 uA at tt) |
| VDDA, VSSA | supply | |

## Design

The input switches are low-threshold transmission gates (nfet_01v8_lvt w=4 l=0.15 and pfet_01v8_lvt w=4 l=0.35), because a regular PMOS is off at a 0.81 V input and 1.62 V. They close onto the gates of the preamplifier, which draw no current, so the on-resistance of whichever pair is closed sets no offset. While CONNECT is low, two small NMOS hold the preamplifier's gates at VSSA. The pair is then off, the bias block's sink pulls the tail node to VSSA, and the comparator draws only leakage.

The preamplifier is an nfet_01v8_lvt pair (w=16 l=2, 32 um2 each) with res_high_po loads of about 76 kOhm and its tail on IBIAS. The low-threshold pair is needed because its sources must leave the tail sink in saturation under a 0.81 V input at ss -40 C. Its gain is about 6 at ss -40 C and near 10 at tt, so a 0.3 mV input reaches the latch as 2 to 3 mV. Its outputs sit 0.3 to 0.5 V below VDDA, where the latch's input pair is well on.

The StrongARM latch is the first release's, with one w=4 l=0.5 input device a side in place of four w=8 l=1 devices. The preamplifier's gain divides the latch's offset, and SWAP cancels it. The latch's kickback now lands on the preamplifier's outputs and reaches the DAC outputs only through the gate-drain capacitance of the preamplifier pair.

### Operating point

The figures come from `benches/comparator_paths.sp` without mismatch (`signoff sim signoff/ascr2r.toml comparator_paths --corner CORNER`), read 130 ns after CONNECT rises. The tail sink's Vdsat at ss -40 C was read in a plain copy of that deck at the operating point with CONNECT high, where XMOC carries 6.5 uA with a Vdsat of 0.083 V.

| Quantity | ss_n40C_1v62 | tt_27C_1v80 | ff_105C_1v98 |
|---|---|---|---|
| Preamplifier tail node (Vds of the bias block's XMOC) | 0.239 V | 0.352 V | 0.460 V |
| Preamplifier output common mode | 1.353 V | 1.428 V | 1.470 V |
| Supply current, connected | 6.5 uA | 9.8 uA | 15.7 uA |
| Supply current, disconnected | 0.0001 uA | 0.003 uA | 0.92 uA |

The disconnected current at ff 105 C is the off-state leakage of the logic-level stages (control decoders, SR latch, output driver and the bench's buf_2 receiver on the same supply). In a plain copy of the deck at ff the output driver alone leaked 0.19 uA, and the preamplifier pair and the latch's tail switch each less than 1 nA. The comparator is connected only during the 25 clocks of calibration.

## Testbenches

`benches/comparator.sp` checks six decisions at +-0.3 mV in both SWAP states, with the DAC's output loads and a 1 kOhm source, and reports the time from the strobe to a held decision.

`benches/comparator_paths.sp` searches the threshold of each path in one mismatch draw. Each trial is a 290 ns transient from the operating point, with CONNECT rising at 20 ns and a strobe at 160 ns, and 11 halvings of +-12 mV give a resolution of 12 uV. The offset of each path is referred to the latch's own inputs (straight, the threshold in OUTP - OUTM; exchanged, its negative). The figures are:

| Figure | Meaning |
|---|---|
| `offset_straight_mv`, `offset_exchanged_mv` | Offset of each path, mV |
| `path_difference_mv` | Magnitude of their difference, which SWAP cannot cancel |
| `calibration_residual_mv` | Half the signed difference, the part that stays in the calibrated midpoint |
| `active_current_ua`, `idle_current_ua` | Supply current with CONNECT high, and after CONNECT falls again |
| `preamp_tail_v`, `preamp_output_v` | Operating point, connected |

You can run it with:

    signoff sim signoff/ascr2r.toml comparator_paths --corner ss_n40C_1v62 --samples 10

## Results

In the CI run of commit 540a1a5 (ten samples at each corner) the path difference reached 0.141 mV at most, at ss_n40C_1v62 sample 4, against the row's 0.5 mV. A sweep of 100 samples at each corner (`signoff sim signoff/ascr2r.toml comparator_paths --corner tt_27C_1v80,ss_n40C_1v62,ff_105C_1v98 --samples 100`, at commit 2eaabaa with the same comparator) gave the figures below.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| path_difference_mv, mean | 0.042 | 0.060 | 0.018 |
| path_difference_mv, mean + 3 sigma | 0.140 | 0.195 | 0.059 |
| path_difference_mv, worst | 0.141 | 0.199 | 0.059 |
| offset_straight_mv, sigma | 1.52 | 1.54 | 1.55 |

## Failures met and mended

**Offset that SWAP did not cancel.** In the first release the switches sat on the latch's own inputs. At every strobe the latch pair's gate charge flowed through whichever pair of switches was closed, and the straight and crossed pairs are separate devices with their own on-resistance mismatch, so each path had its own offset. A first version of the paths bench (12 halvings of +-16 mV) on that comparator gave a path difference of 0.21 to 1.26 mV over CI's ten draws at ss_n40C_1v62 (sigma 0.34 mV), and in the whole circuit one draw outside CI's seeds ended 2.06 mV from the ideal midscale. The preamplifier now stands between the switches and the latch. The same bench on the same draws then gave 0.016 to 0.125 mV. The offset of either path keeps a sigma of 1.7 mV, inside the comparator's 2 mV budget.

**Metastable SR latch at the operating point.** The operating point with CONNECT low can leave the SR latch balanced, with Q and QB near 0.8 V and a shoot-through current of about 200 uA at ff. The paths bench therefore reads the idle current after one decision has set the latch and CONNECT has fallen again.

**A bench that ran ten times longer than it needed.** With a 50 ps print step ngspice limits its internal step to the same 50 ps, so every trial took about 2 s. With a 1 ns print step a trial takes 0.2 s and the thresholds move by one search step (12 uV) at most.
