v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=gate}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=vpuf}
C {devices/opin.sym} 0 80 0 0 {name=p2 lab=vfb}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=clamp}
C {devices/ipin.sym} 0 200 0 0 {name=p5 lab=preload_en}
C {devices/ipin.sym} 0 240 0 0 {name=p6 lab=pbias}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPASS L=0.35 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=vpuf}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vdda}
T {150 uA at 150 mV dropout, gate above 0.4 V at sf_cold} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MOFF L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 740 30 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 700 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 lab=vdda}
T {pass device off when en low} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RD0 W=1 L=17.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=vpuf}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l10 lab=div1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 lab=vss}
T {6 kOhm unit} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 0 0 0 {name=RD1 W=1 L=17.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l12 lab=div1}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l13 lab=div2}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l14 lab=vss}
T {equal units set 2.5} 1400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RD2 W=1 L=17.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l15 lab=div2}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l16 lab=vfb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 lab=vss}
T {equal units set 2.5} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RD3 W=1 L=17.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l18 lab=vfb}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l19 lab=div3}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=vss}
T {equal units set 2.5} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2320 0 0 0 {name=RD4 W=1 L=17.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l21 lab=div3}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l23 lab=vss}
T {equal units set 2.5} 2360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2640 0 0 0 {name=RDD[1:0] W=1 L=17.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 -30 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 2640 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l26 lab=vss}
T {dummies} 2680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MCL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l27 lab=vpuf}
C {devices/lab_pin.sym} 420 250 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 380 220 0 0 {name=l29 lab=clamp}
C {devices/lab_pin.sym} 420 220 0 0 {name=l30 lab=vss}
T {discharges vpuf quickly} 440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MRP L=4 W=48 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 0 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 740 250 0 0 {name=l32 lab=pre_ref}
C {devices/lab_pin.sym} 700 220 0 0 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 740 220 0 0 {name=l34 lab=vdda}
T {96 bias units, 2 uA} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MRS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l35 lab=pre_ref}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l36 lab=pre_gate}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l37 lab=preload_en}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l38 lab=vss}
T {connects the reference} 1080 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 220 0 0 {name=MRD L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 190 0 0 {name=l39 lab=pre_gate}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l41 lab=pre_gate}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l42 lab=vss}
T {diode, same density as MRO} 1400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MRO L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l43 lab=vpuf}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l45 lab=pre_gate}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l46 lab=vss}
T {25 times, 50 uA, weak inversion for a low knee} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=MRG L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l47 lab=pre_gate}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l49 lab=preload_en_b}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l50 lab=vss}
T {pre-load off} 2040 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 220 0 0 {name=XPIn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 190 0 0 {name=l51 lab=preload_en_b}
C {devices/lab_pin.sym} 2340 250 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2300 220 0 0 {name=l53 lab=preload_en}
C {devices/lab_pin.sym} 2340 220 0 0 {name=l54 lab=vss}
T {enable inverter} 2360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 220 0 0 {name=XPIp L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 190 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 2660 250 0 0 {name=l56 lab=preload_en_b}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l57 lab=preload_en}
C {devices/lab_pin.sym} 2660 220 0 0 {name=l58 lab=vdda}
T {enable inverter} 2680 260 0 0 0.2 0.2 {}
T {The pre-load switches the mirror gate, not the drain, so the sink has no series drop near 0 V.} 400 800 0 0 0.3 0.3 {}
T {PMOS devices here are 0.18 um long or more: off at ff, 85 C, the 0.15 um bin leaks about 44 nA/um and the 0.18 um bin about 2 nA/um (sleep current).} 140 -120 0 0 0.25 0.25 {}
