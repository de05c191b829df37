v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=inn}
C {devices/opin.sym} 0 80 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=pbias}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=XEIn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=en_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vss}
T {enable inverter} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=XEIp L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 740 30 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 lab=vdda}
T {enable inverter} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MGN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l10 lab=bias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {gate for low pbias} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MGP L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l13 lab=bias}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l15 lab=en_b}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l16 lab=vdda}
T {gate for high pbias} 1400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MGU L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l18 lab=bias}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdda}
T {turns every branch off} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MGD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=stage1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 lab=en_b}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {second stage off} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 0 0 0 {name=MT L=4 W=24.0 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -30 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 2340 30 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l27 lab=bias}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l28 lab=vdda}
T {48 bias units, 1 uA tail} 2360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 0 0 0 {name=MINA L=8 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l31 lab=inn}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l32 lab=vdda}
T {lvt, 4/8 in four units for low offset} 2680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 220 0 0 {name=MIPA L=8 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 420 250 0 0 {name=l34 lab=stage1}
C {devices/lab_pin.sym} 380 220 0 0 {name=l35 lab=inp}
C {devices/lab_pin.sym} 420 220 0 0 {name=l36 lab=vdda}
T {well at vdda keeps the pair saturated at 0 V input} 440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 220 0 0 {name=MLA L=4 W=2.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 0 {name=l37 lab=mirror}
C {devices/lab_pin.sym} 740 250 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 700 220 0 0 {name=l39 lab=mirror}
C {devices/lab_pin.sym} 740 220 0 0 {name=l40 lab=vss}
T {lvt load, 1.2 um fingers: mirror at the second-stage gate voltage at fs_hot} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 220 0 0 {name=MLB L=4 W=2.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l41 lab=stage1}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l43 lab=mirror}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l44 lab=vss}
T {matches MLA} 1080 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 220 0 0 {name=MS2 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 190 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l47 lab=stage1}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l48 lab=vss}
T {wide: Vgs at 10 uA stays under the pair headroom at 0 V input} 1400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MS2L L=1 W=72 nf=144 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l50 lab=out}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l51 lab=bias}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l52 lab=vdda}
T {about 10 uA second stage} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 220 0 0 {name=RZ W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 190 0 0 {name=l53 lab=stage1}
C {devices/lab_pin.sym} 2000 250 0 0 {name=l54 lab=comp_mid}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l55 lab=vss}
T {20 kOhm, zero in left half plane} 2040 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 220 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 190 0 0 {name=l56 lab=out}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l57 lab=comp_mid}
T {1.8 pF puts the zero below crossover, bottom plate off the gate net} 2360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 220 0 0 {name=MSR L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 190 0 0 {name=l58 lab=vdda}
C {devices/lab_pin.sym} 2660 250 0 0 {name=l59 lab=sense}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l60 lab=out}
C {devices/lab_pin.sym} 2660 220 0 0 {name=l61 lab=vdda}
T {1/64 replica of the pass device} 2680 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=MAB L=4 W=4.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 0 {name=l62 lab=vdda}
C {devices/lab_pin.sym} 420 470 0 0 {name=l63 lab=aref}
C {devices/lab_pin.sym} 380 440 0 0 {name=l64 lab=bias}
C {devices/lab_pin.sym} 420 440 0 0 {name=l65 lab=vdda}
T {8 units, about 0.17 uA} 440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MAD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 0 {name=l66 lab=aref}
C {devices/lab_pin.sym} 740 470 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 700 440 0 0 {name=l68 lab=aref}
C {devices/lab_pin.sym} 740 440 0 0 {name=l69 lab=vss}
T {reference mirror} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MAM L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l70 lab=sense}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l72 lab=aref}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l73 lab=vss}
T {sinks the reference from the replica} 1080 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 440 0 0 {name=MAS L=4 W=24.0 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l74 lab=vdda}
C {devices/lab_pin.sym} 1380 470 0 0 {name=l75 lab=assist}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l76 lab=bias}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l77 lab=vdda}
T {1 uA turn-on assist} 1400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MAW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l78 lab=assist}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l79 lab=stage1}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l80 lab=sense}
C {devices/lab_pin.sym} 1700 440 0 0 {name=l81 lab=vdda}
T {open once the pass device conducts} 1720 480 0 0 0.2 0.2 {}
T {While the replica carries less than about 10 uA of pass current the loop is open, because the pass device is cut off.} 400 1200 0 0 0.3 0.3 {}
T {The assist then charges stage1, so the gate leaves vdda in a few microseconds; in regulation it is off.} 400 1240 0 0 0.3 0.3 {}
T {PMOS devices here are 0.18 um long or more: off at ff, 85 C, the 0.15 um bin leaks about 44 nA/um and the 0.18 um bin about 2 nA/um (sleep current).} 140 -120 0 0 0.25 0.25 {}
