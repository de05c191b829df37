v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mtail L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast decision} 140 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=sae}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=Minput_a L=0.3 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long for offset, 4 mV sigma each} 400 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 lab=xa}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=dbl}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Minput_b L=0.3 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long for offset, 4 mV sigma each} 660 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 lab=xb}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=dblb}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=Mlatch_na L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {regeneration} 920 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l13 lab=la}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=lb}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l15 lab=xa}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=Mlatch_nb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {regeneration} 1180 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l17 lab=lb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=la}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l19 lab=xb}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Mlatch_pa L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {regeneration} 1440 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l21 lab=la}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l22 lab=lb}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=Mlatch_pb L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {regeneration} 140 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 450 0 1 {name=l25 lab=lb}
C {devices/lab_pin.sym} 180 420 0 0 {name=l26 lab=la}
C {devices/lab_pin.sym} 220 390 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 220 420 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 460 420 0 0 {name=Mreset_la L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset within the low phase} 400 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 450 0 1 {name=l29 lab=la}
C {devices/lab_pin.sym} 440 420 0 0 {name=l30 lab=sae}
C {devices/lab_pin.sym} 480 390 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 480 420 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 720 420 0 0 {name=Mreset_lb L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset within the low phase} 660 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 450 0 1 {name=l33 lab=lb}
C {devices/lab_pin.sym} 700 420 0 0 {name=l34 lab=sae}
C {devices/lab_pin.sym} 740 390 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 740 420 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 980 420 0 0 {name=Mreset_xa L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clears the tail side, no memory} 920 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l37 lab=xa}
C {devices/lab_pin.sym} 960 420 0 0 {name=l38 lab=sae}
C {devices/lab_pin.sym} 1000 390 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1240 420 0 0 {name=Mreset_xb L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clears the tail side, no memory} 1180 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l41 lab=xb}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l42 lab=sae}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 420 0 0 {name=Mbuffer_pa L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same load on both latch nodes in every state} 1440 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l45 lab=set}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l46 lab=la}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=Mbuffer_na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same load on both latch nodes in every state} 140 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 610 0 1 {name=l49 lab=set}
C {devices/lab_pin.sym} 180 640 0 0 {name=l50 lab=la}
C {devices/lab_pin.sym} 220 670 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 640 0 0 {name=Mbuffer_pb L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same load on both latch nodes in every state} 400 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 670 0 1 {name=l53 lab=reset}
C {devices/lab_pin.sym} 440 640 0 0 {name=l54 lab=lb}
C {devices/lab_pin.sym} 480 610 0 1 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 480 640 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=Mbuffer_nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same load on both latch nodes in every state} 660 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 610 0 1 {name=l57 lab=reset}
C {devices/lab_pin.sym} 700 640 0 0 {name=l58 lab=lb}
C {devices/lab_pin.sym} 740 670 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 740 640 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 640 0 0 {name=Mout_pa L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output latch, NOR pair} 920 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l61 lab=out_mid}
C {devices/lab_pin.sym} 960 640 0 0 {name=l62 lab=reset}
C {devices/lab_pin.sym} 1000 610 0 1 {name=l63 lab=vdda}
C {devices/lab_pin.sym} 1000 640 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1240 640 0 0 {name=Mout_pb L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output latch, NOR pair} 1180 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l66 lab=outb}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l67 lab=out_mid}
C {devices/lab_pin.sym} 1260 640 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 640 0 0 {name=Mout_na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output latch, NOR pair} 1440 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l70 lab=reset}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=Mout_nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output latch, NOR pair} 140 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 830 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 180 860 0 0 {name=l74 lab=outb}
C {devices/lab_pin.sym} 220 890 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 860 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 860 0 0 {name=Moutb_pa L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output latch, NOR pair} 400 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 890 0 1 {name=l77 lab=outb_mid}
C {devices/lab_pin.sym} 440 860 0 0 {name=l78 lab=set}
C {devices/lab_pin.sym} 480 830 0 1 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 480 860 0 1 {name=l80 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 720 860 0 0 {name=Moutb_pb L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output latch, NOR pair} 660 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 890 0 1 {name=l81 lab=outb}
C {devices/lab_pin.sym} 700 860 0 0 {name=l82 lab=out}
C {devices/lab_pin.sym} 740 830 0 1 {name=l83 lab=outb_mid}
C {devices/lab_pin.sym} 740 860 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 980 860 0 0 {name=Moutb_na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output latch, NOR pair} 920 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l85 lab=outb}
C {devices/lab_pin.sym} 960 860 0 0 {name=l86 lab=set}
C {devices/lab_pin.sym} 1000 890 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1000 860 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 860 0 0 {name=Moutb_nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output latch, NOR pair} 1180 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l89 lab=outb}
C {devices/lab_pin.sym} 1220 860 0 0 {name=l90 lab=out}
C {devices/lab_pin.sym} 1260 890 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1260 860 0 1 {name=l92 lab=vss}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=dbl}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=dblb}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=sae}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {PMOS devices here are 0.18 um long or more: off at ff, 85 C, the 0.15 um bin leaks about 44 nA/um and the 0.18 um bin about 2 nA/um (sleep current).} 140 -120 0 0 0.25 0.25 {}
