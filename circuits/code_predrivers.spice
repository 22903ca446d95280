* Code predrivers

.subckt code_predrivers D6 D5 D4 D3 D2 D1 D0 DN6 DN5 DN4 DN3 DN2 DN1 DN0 U6 U5 U4 U3 U2 U1 U0 UN6 UN5 UN4 UN3 UN2 UN1 UN0
+ DB6 DB5 DB4 DB3 DB2 DB1 DB0 DNB6 DNB5 DNB4 DNB3 DNB2 DNB1 DNB0 UB6 UB5 UB4 UB3 UB2 UB1 UB0 UNB6 UNB5 UNB4 UNB3 UNB2 UNB1 UNB0 VDDD VSSD

* binary section
* Each line drives one binary leg driver, about 0.39 pF of gate, which buf_4 charges
* with a 1.1 ns rise.
XPD6 D6 VSSD VSSD VDDD VDDD DB6 sky130_fd_sc_hd__buf_4
XPD5 D5 VSSD VSSD VDDD VDDD DB5 sky130_fd_sc_hd__buf_4
XPD4 D4 VSSD VSSD VDDD VDDD DB4 sky130_fd_sc_hd__buf_4
XPD3 D3 VSSD VSSD VDDD VDDD DB3 sky130_fd_sc_hd__buf_4
XPD2 D2 VSSD VSSD VDDD VDDD DB2 sky130_fd_sc_hd__buf_4
XPD1 D1 VSSD VSSD VDDD VDDD DB1 sky130_fd_sc_hd__buf_4
XPD0 D0 VSSD VSSD VDDD VDDD DB0 sky130_fd_sc_hd__buf_4
XPDN6 DN6 VSSD VSSD VDDD VDDD DNB6 sky130_fd_sc_hd__buf_4
XPDN5 DN5 VSSD VSSD VDDD VDDD DNB5 sky130_fd_sc_hd__buf_4
XPDN4 DN4 VSSD VSSD VDDD VDDD DNB4 sky130_fd_sc_hd__buf_4
XPDN3 DN3 VSSD VSSD VDDD VDDD DNB3 sky130_fd_sc_hd__buf_4
XPDN2 DN2 VSSD VSSD VDDD VDDD DNB2 sky130_fd_sc_hd__buf_4
XPDN1 DN1 VSSD VSSD VDDD VDDD DNB1 sky130_fd_sc_hd__buf_4
XPDN0 DN0 VSSD VSSD VDDD VDDD DNB0 sky130_fd_sc_hd__buf_4

* thermometer lines
* Each line drives one quarter-size unary driver, a quarter of the binary gate, so buf_1
* with a quarter of buf_4's drive gives about the same edge.
XPU6 U6 VSSD VSSD VDDD VDDD UB6 sky130_fd_sc_hd__buf_1
XPU5 U5 VSSD VSSD VDDD VDDD UB5 sky130_fd_sc_hd__buf_1
XPU4 U4 VSSD VSSD VDDD VDDD UB4 sky130_fd_sc_hd__buf_1
XPU3 U3 VSSD VSSD VDDD VDDD UB3 sky130_fd_sc_hd__buf_1
XPU2 U2 VSSD VSSD VDDD VDDD UB2 sky130_fd_sc_hd__buf_1
XPU1 U1 VSSD VSSD VDDD VDDD UB1 sky130_fd_sc_hd__buf_1
XPU0 U0 VSSD VSSD VDDD VDDD UB0 sky130_fd_sc_hd__buf_1
XPUN6 UN6 VSSD VSSD VDDD VDDD UNB6 sky130_fd_sc_hd__buf_1
XPUN5 UN5 VSSD VSSD VDDD VDDD UNB5 sky130_fd_sc_hd__buf_1
XPUN4 UN4 VSSD VSSD VDDD VDDD UNB4 sky130_fd_sc_hd__buf_1
XPUN3 UN3 VSSD VSSD VDDD VDDD UNB3 sky130_fd_sc_hd__buf_1
XPUN2 UN2 VSSD VSSD VDDD VDDD UNB2 sky130_fd_sc_hd__buf_1
XPUN1 UN1 VSSD VSSD VDDD VDDD UNB1 sky130_fd_sc_hd__buf_1
XPUN0 UN0 VSSD VSSD VDDD VDDD UNB0 sky130_fd_sc_hd__buf_1

.ends code_predrivers
