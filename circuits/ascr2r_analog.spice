* ascr2r analog top

.include ladder_array.spice
.include buffer.spice
.include trim_dac.spice
.include bias.spice
.include comparator.spice

.subckt ascr2r_analog D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ T5 T4 T3 T2 T1 T0 SWAP CONNECT COMP_CLK COMP OUTP OUTM
+ VDDA VSSA VREFH VREFL VDDD VSSD

* code predrivers
XPD9 D9 VSSD VSSD VDDD VDDD DB9 sky130_fd_sc_hd__buf_4
XPD8 D8 VSSD VSSD VDDD VDDD DB8 sky130_fd_sc_hd__buf_4
XPD7 D7 VSSD VSSD VDDD VDDD DB7 sky130_fd_sc_hd__buf_4
XPD6 D6 VSSD VSSD VDDD VDDD DB6 sky130_fd_sc_hd__buf_4
XPD5 D5 VSSD VSSD VDDD VDDD DB5 sky130_fd_sc_hd__buf_4
XPD4 D4 VSSD VSSD VDDD VDDD DB4 sky130_fd_sc_hd__buf_4
XPD3 D3 VSSD VSSD VDDD VDDD DB3 sky130_fd_sc_hd__buf_4
XPD2 D2 VSSD VSSD VDDD VDDD DB2 sky130_fd_sc_hd__buf_4
XPD1 D1 VSSD VSSD VDDD VDDD DB1 sky130_fd_sc_hd__buf_4
XPD0 D0 VSSD VSSD VDDD VDDD DB0 sky130_fd_sc_hd__buf_4
XPDN9 DN9 VSSD VSSD VDDD VDDD DNB9 sky130_fd_sc_hd__buf_4
XPDN8 DN8 VSSD VSSD VDDD VDDD DNB8 sky130_fd_sc_hd__buf_4
XPDN7 DN7 VSSD VSSD VDDD VDDD DNB7 sky130_fd_sc_hd__buf_4
XPDN6 DN6 VSSD VSSD VDDD VDDD DNB6 sky130_fd_sc_hd__buf_4
XPDN5 DN5 VSSD VSSD VDDD VDDD DNB5 sky130_fd_sc_hd__buf_4
XPDN4 DN4 VSSD VSSD VDDD VDDD DNB4 sky130_fd_sc_hd__buf_4
XPDN3 DN3 VSSD VSSD VDDD VDDD DNB3 sky130_fd_sc_hd__buf_4
XPDN2 DN2 VSSD VSSD VDDD VDDD DNB2 sky130_fd_sc_hd__buf_4
XPDN1 DN1 VSSD VSSD VDDD VDDD DNB1 sky130_fd_sc_hd__buf_4
XPDN0 DN0 VSSD VSSD VDDD VDDD DNB0 sky130_fd_sc_hd__buf_4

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
XLAD DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 DNB9 DNB8 DNB7 DNB6 DNB5 DNB4 DNB3 DNB2 DNB1 DNB0
+ VREFH VREFL INP INM OUTP OUTM VSSA ladder_array

* amplifier and its trim
XBUF INP INM OUTP OUTM OUTP OUTM TRIMP TRIMM IB_BUF VDDA VSSA buffer
XTRIM TB5 TB4 TB3 TB2 TB1 TB0 TRIMP TRIMM IB_TRIM VDDA VSSA trim_dac

* reference
XBIAS IB_BUF IB_TRIM IB_CMP VDDA VSSA bias

* calibration comparator
XCMP OUTP OUTM COMP_CLKB SWAPB CONNECTB COMP IB_CMP VDDA VSSA comparator

.ends ascr2r_analog
