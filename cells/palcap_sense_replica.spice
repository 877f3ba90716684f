* palcap_sense_replica
.subckt palcap_sense_replica BL BLB SAE OK VDD VSS

* bitline pass devices, open while SAE is low
xmpl sl SAE BL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um keeps the bitline load light
xmpr sr SAE BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xmin saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um for the two 6 um gates on saeb
xmip saeb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set and reset gates
* The sense nodes follow the bitlines while SAE is low, down to 0 V in a write, so both gates are
* NORs with saeb to keep them low until the latch is enabled. Both pull-ups are off in hold and
* take 0.25 um channels.
xmsn1 set sr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn2 set saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp1 setm saeb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide on saeb, so the stack's drive is set by the device below
xmsp2 set sr setm VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 um, since a wider gate slows the sense node
xmrn1 reset sl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrn2 reset saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp1 resetm saeb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrp2 reset sl resetm VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output latch, NOR pair that holds while set and reset are low
* OK does not wait for the latch, so its pull-ups only have to restore it before SAE falls. The
* hold side is the larger because hold must rise under the OK driver's gate.
xmln1 hold reset VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um pulls hold under the OK driver's 7.5 um gate
xmln2 hold holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp1 holdm reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlp2 hold holdb holdm VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmln3 holdb set VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmln4 holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp3 holdbm set VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp4 holdb hold holdbm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver, a NOR of hold and set, the data amplifier's mirrored
xmdn OK hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnr OK set VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmdpr okm set VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdp OK hold okm VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ off in hold while OK is low

.ends palcap_sense_replica
