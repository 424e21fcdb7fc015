v {xschem version=3.4.5 file_version=1.2}
# zd_driver.sch -- written by zarin bench driver from design/zd_driver.params
# Not to be edited by hand. Change the sources and run zarin bench driver again.
G {}
K {}
V {}
S {}
E {}
T {zd_driver  bootstrapped inverter, topology A} -420 -560 0 0 0.4 0.4 {}
C {ipin.sym} -640 -480 0 0 {name=p1 lab=IN}
C {opin.sym} -560 -480 0 0 {name=p2 lab=OUT}
C {iopin.sym} -640 -440 0 0 {name=p3 lab=VDD}
C {iopin.sym} -640 -400 0 0 {name=p4 lab=VSS}
T {NMOS half} -420 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -300 0 0 {name=CN model=cap_mim_m3_1 W=26.7 L=26.7 MF=1 spiceprefix=X}
N -400 -330 -400 -350 {lab=XN}
C {lab_pin.sym} -400 -350 3 0 {name=l1 sig_type=std_logic lab=XN}
N -400 -270 -400 -250 {lab=IN}
C {lab_pin.sym} -400 -250 1 0 {name=l2 sig_type=std_logic lab=IN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=MRN
L=0.35
W=2.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 -330 -180 -350 {lab=VDD}
C {lab_pin.sym} -180 -350 3 0 {name=l3 sig_type=std_logic lab=VDD}
N -180 -270 -180 -250 {lab=XN}
C {lab_pin.sym} -180 -250 1 0 {name=l4 sig_type=std_logic lab=XN}
N -220 -300 -240 -300 {lab=GN}
C {lab_pin.sym} -240 -300 0 0 {name=l5 sig_type=std_logic lab=GN}
N -180 -300 -160 -300 {lab=XN}
C {lab_pin.sym} -160 -300 0 1 {name=l6 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MTN
L=0.35
W=6.9
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -330 20 -350 {lab=XN}
C {lab_pin.sym} 20 -350 3 0 {name=l7 sig_type=std_logic lab=XN}
N 20 -270 20 -250 {lab=GN}
C {lab_pin.sym} 20 -250 1 0 {name=l8 sig_type=std_logic lab=GN}
N -20 -300 -40 -300 {lab=INB}
C {lab_pin.sym} -40 -300 0 0 {name=l9 sig_type=std_logic lab=INB}
N 20 -300 40 -300 {lab=XN}
C {lab_pin.sym} 40 -300 0 1 {name=l10 sig_type=std_logic lab=XN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MDN
L=0.35
W=8.25
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 -330 220 -350 {lab=GN}
C {lab_pin.sym} 220 -350 3 0 {name=l11 sig_type=std_logic lab=GN}
N 220 -270 220 -250 {lab=VSS}
C {lab_pin.sym} 220 -250 1 0 {name=l12 sig_type=std_logic lab=VSS}
N 180 -300 160 -300 {lab=INB}
C {lab_pin.sym} 160 -300 0 0 {name=l13 sig_type=std_logic lab=INB}
N 220 -300 240 -300 {lab=VSS}
C {lab_pin.sym} 240 -300 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MN
L=0.35
W=27.54
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 -330 420 -350 {lab=OUT}
C {lab_pin.sym} 420 -350 3 0 {name=l15 sig_type=std_logic lab=OUT}
N 420 -270 420 -250 {lab=VSS}
C {lab_pin.sym} 420 -250 1 0 {name=l16 sig_type=std_logic lab=VSS}
N 380 -300 360 -300 {lab=GN}
C {lab_pin.sym} 360 -300 0 0 {name=l17 sig_type=std_logic lab=GN}
N 420 -300 440 -300 {lab=VSS}
C {lab_pin.sym} 440 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {PMOS half} -420 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 100 0 0 {name=CP model=cap_mim_m3_1 W=26.7 L=26.7 MF=1 spiceprefix=X}
N -400 70 -400 50 {lab=XP}
C {lab_pin.sym} -400 50 3 0 {name=l19 sig_type=std_logic lab=XP}
N -400 130 -400 150 {lab=IN}
C {lab_pin.sym} -400 150 1 0 {name=l20 sig_type=std_logic lab=IN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=MRP
L=0.35
W=15.705
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -180 70 -180 50 {lab=XP}
C {lab_pin.sym} -180 50 3 0 {name=l21 sig_type=std_logic lab=XP}
N -180 130 -180 150 {lab=VSS}
C {lab_pin.sym} -180 150 1 0 {name=l22 sig_type=std_logic lab=VSS}
N -220 100 -240 100 {lab=IN}
C {lab_pin.sym} -240 100 0 0 {name=l23 sig_type=std_logic lab=IN}
N -180 100 -160 100 {lab=PW}
C {lab_pin.sym} -160 100 0 1 {name=l24 sig_type=std_logic lab=PW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MTP
L=0.35
W=3.95
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 70 20 50 {lab=GP}
C {lab_pin.sym} 20 50 3 0 {name=l25 sig_type=std_logic lab=GP}
N 20 130 20 150 {lab=XP}
C {lab_pin.sym} 20 150 1 0 {name=l26 sig_type=std_logic lab=XP}
N -20 100 -40 100 {lab=INB}
C {lab_pin.sym} -40 100 0 0 {name=l27 sig_type=std_logic lab=INB}
N 20 100 40 100 {lab=PW}
C {lab_pin.sym} 40 100 0 1 {name=l28 sig_type=std_logic lab=PW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MUP
L=0.5
W=3.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 70 220 50 {lab=VDD}
C {lab_pin.sym} 220 50 3 0 {name=l29 sig_type=std_logic lab=VDD}
N 220 130 220 150 {lab=GP}
C {lab_pin.sym} 220 150 1 0 {name=l30 sig_type=std_logic lab=GP}
N 180 100 160 100 {lab=INB}
C {lab_pin.sym} 160 100 0 0 {name=l31 sig_type=std_logic lab=INB}
N 220 100 240 100 {lab=VDD}
C {lab_pin.sym} 240 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MP
L=0.35
W=31.395
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 70 420 50 {lab=VDD}
C {lab_pin.sym} 420 50 3 0 {name=l33 sig_type=std_logic lab=VDD}
N 420 130 420 150 {lab=OUT}
C {lab_pin.sym} 420 150 1 0 {name=l34 sig_type=std_logic lab=OUT}
N 380 100 360 100 {lab=GP}
C {lab_pin.sym} 360 100 0 0 {name=l35 sig_type=std_logic lab=GP}
N 420 100 440 100 {lab=VDD}
C {lab_pin.sym} 440 100 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {INB inverter} -420 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MIP
L=0.35
W=6.6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 430 20 410 {lab=VDD}
C {lab_pin.sym} 20 410 3 0 {name=l37 sig_type=std_logic lab=VDD}
N 20 490 20 510 {lab=INB}
C {lab_pin.sym} 20 510 1 0 {name=l38 sig_type=std_logic lab=INB}
N -20 460 -40 460 {lab=IN}
C {lab_pin.sym} -40 460 0 0 {name=l39 sig_type=std_logic lab=IN}
N 20 460 40 460 {lab=VDD}
C {lab_pin.sym} 40 460 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=MIN
L=0.35
W=3.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 430 220 410 {lab=INB}
C {lab_pin.sym} 220 410 3 0 {name=l41 sig_type=std_logic lab=INB}
N 220 490 220 510 {lab=VSS}
C {lab_pin.sym} 220 510 1 0 {name=l42 sig_type=std_logic lab=VSS}
N 180 460 160 460 {lab=XN}
C {lab_pin.sym} 160 460 0 0 {name=l43 sig_type=std_logic lab=XN}
N 220 460 240 460 {lab=VSS}
C {lab_pin.sym} 240 460 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {p-well switch: PW to the lower of XP and VSS} -420 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MBX
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 230 20 210 {lab=PW}
C {lab_pin.sym} 20 210 3 0 {name=l45 sig_type=std_logic lab=PW}
N 20 290 20 310 {lab=XP}
C {lab_pin.sym} 20 310 1 0 {name=l46 sig_type=std_logic lab=XP}
N -20 260 -40 260 {lab=VSS}
C {lab_pin.sym} -40 260 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 20 260 40 260 {lab=PW}
C {lab_pin.sym} 40 260 0 1 {name=l48 sig_type=std_logic lab=PW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=MBS
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 230 220 210 {lab=PW}
C {lab_pin.sym} 220 210 3 0 {name=l49 sig_type=std_logic lab=PW}
N 220 290 220 310 {lab=VSS}
C {lab_pin.sym} 220 310 1 0 {name=l50 sig_type=std_logic lab=VSS}
N 180 260 160 260 {lab=XP}
C {lab_pin.sym} 160 260 0 0 {name=l51 sig_type=std_logic lab=XP}
N 220 260 240 260 {lab=PW}
C {lab_pin.sym} 240 260 0 1 {name=l52 sig_type=std_logic lab=PW}
