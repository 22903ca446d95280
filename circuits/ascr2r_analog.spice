* ascr2r analog top

.include code_predrivers.spice
.include ladder_array.spice
.include buffer.spice
.include trim_dac.spice
.include bias.spice
.include comparator.spice

.subckt ascr2r_analog D6 D5 D4 D3 D2 D1 D0 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ U6 U5 U4 U3 U2 U1 U0 UN6 UN5 UN4 UN3 UN2 UN1 UN0
+ T5 T4 T3 T2 T1 T0 SWAP CONNECT COMP_CLK COMP OUTP OUTM
+ VDDA VSSA VREFH VREFL VDDD VSSD

* code predrivers
XPRE D6 D5 D4 D3 D2 D1 D0 DN6 DN5 DN4 DN3 DN2 DN1 DN0 U6 U5 U4 U3 U2 U1 U0 UN6 UN5 UN4 UN3 UN2 UN1 UN0
+ DB6 DB5 DB4 DB3 DB2 DB1 DB0 DNB6 DNB5 DNB4 DNB3 DNB2 DNB1 DNB0 UB6 UB5 UB4 UB3 UB2 UB1 UB0 UNB6 UNB5 UNB4 UNB3 UNB2 UNB1 UNB0 VDDD VSSD code_predrivers

* trim and comparator predrivers
XPT5 T5 VSSD VSSD VDDD VDDD TB5 sky130_fd_sc_hd__buf_2
XPT4 T4 VSSD VSSD VDDD VDDD TB4 sky130_fd_sc_hd__buf_2
XPT3 T3 VSSD VSSD VDDD VDDD TB3 sky130_fd_sc_hd__buf_2
XPT2 T2 VSSD VSSD VDDD VDDD TB2 sky130_fd_sc_hd__buf_2
XPT1 T1 VSSD VSSD VDDD VDDD TB1 sky130_fd_sc_hd__buf_2
XPT0 T0 VSSD VSSD VDDD VDDD TB0 sky130_fd_sc_hd__buf_2
XPSW SWAP VSSD VSSD VDDD VDDD SWAPB sky130_fd_sc_hd__buf_2
XPCN CONNECT VSSD VSSD VDDD VDDD CONNECTB sky130_fd_sc_hd__buf_2
XPCK COMP_CLK VSSD VSSD VDDD VDDD COMP_CLKB sky130_fd_sc_hd__buf_4

* ladders, drivers and feedback network
XLAD DB6 DB5 DB4 DB3 DB2 DB1 DB0 DNB6 DNB5 DNB4 DNB3 DNB2 DNB1 DNB0
+ UB6 UB5 UB4 UB3 UB2 UB1 UB0 UNB6 UNB5 UNB4 UNB3 UNB2 UNB1 UNB0
+ VREFH VREFL INP INM OUTP OUTM VSSA ladder_array

* amplifier and its trim
XBUF INP INM OUTP OUTM OUTP OUTM TRIMP TRIMM IB_BUF VDDA VSSA buffer
XTRIM TB5 TB4 TB3 TB2 TB1 TB0 TRIMP TRIMM IB_TRIM VDDA VSSA trim_dac

* reference
XBIAS IB_BUF IB_TRIM IB_CMP VDDA VSSA bias

* calibration comparator
XCMP OUTP OUTM COMP_CLKB SWAPB CONNECTB COMP IB_CMP VDDA VSSA comparator

.ends ascr2r_analog
