* palcap_sense_replica
.subckt palcap_sense_replica BL BLB SAE ISO PRE_N OK VDD VSS

* bitline pass devices, open while ISO is low
* ISO rises with SAE in a read and stays high in writes and idle cycles.
xmpl sl ISO BL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um keeps the bitline load light
xmpr sr ISO BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense-node precharge and equaliser
* These restore the losing node after a read whose next access is a write, which leaves the
* pass devices off for the whole low phase.
xmpcl sl PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in hold; minimum, about 10 fF in a 10 ns low phase
xmpcr sr PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in hold
xmpeq sl PRE_N sr VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in hold

* latch tail
xmtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* skewed cross-coupled latch
* The longer channel on the BL side makes sr fall first at zero split, so OK stays low until BL is
* about 140 mV under BLB. The skew follows the overdrive and runs about 40 mV higher at ff than at ss.
xmn1 sl sr tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.54 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long channel sets the skew
xmn2 sr sl tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um widths keep the skew sigma near 4 mV
xmp1 sl sr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off until a node falls, so it adds little offset
xmp2 sr sl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* invert SAE for the set and reset gates
xmin saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip saeb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set and reset gates
* The sense nodes follow the bitlines before SAE, so both gates are NORs with saeb to keep
* them low until the latch is enabled.
xmsn1 set sr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsn2 set saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsp1 setm saeb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 because it is off in hold above a floating stack node. The threshold stays under VDD/2 against the losing node's dip
xmsp2 set sr setm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn1 reset sl VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrn2 reset saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrp1 resetm saeb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmsp1
xmrp2 reset sl resetm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output latch, NOR pair that holds while set and reset are low
xmln1 hold reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmln2 hold holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlp1 holdm reset VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp2 hold holdb holdm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in hold where Q is 0, and the read has slack
xmln3 holdb set VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmln4 holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlp3 holdbm set VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp4 holdb hold holdbm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in hold where Q is 1

* output driver
xmdn OK hold VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmdp OK hold VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off in hold on one of the two data levels; access has slack

.ends palcap_sense_replica
