* Bias reference

.subckt bias IB_BUF IB_TRIM IB_CMP VDDA VSSA

* Core PMOS mirror
* Low-threshold devices, so that one PMOS and one NMOS gate-source voltage fit in 1.62 V at -40 C.
XMP1 VN VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 VP VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Core NMOS pair, 1 to 4
XMN1 VN VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2A VP VN VR VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2B VP VN VR VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2C VP VN VR VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2D VP VN VR VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Source degeneration
* About 9.3 kOhm, trimmed in simulation for 10 uA at tt.
XR1 VR VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=28

* Output mirrors
XMOB IB_BUF VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOT IB_TRIM VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The comparator's preamplifier tail, which carries current only while the comparator is connected
XMOC IB_CMP VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Start-up sense
* The long pull-up draws well under 1 uA, and XMSDN holds VS low once VN carries the reference.
XMSPU VS VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSDN VS VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start-up injector
* Pulls VP low while VS is high. Benches probe it by this name.
XMSTART VP VS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
* core nodes
C1 VN VSSA 10f
C2 VP VSSA 10f
* routes to the consumers
C3 IB_BUF VSSA 30f
C4 IB_TRIM VSSA 30f
C5 IB_CMP VSSA 30f

.ends bias
