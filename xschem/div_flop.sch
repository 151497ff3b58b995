v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static master-slave flop on the rising clock edge, q = d. Every node is driven or held by a keeper, and no node sits between two series devices.} -300 -120 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=d}
C {ipin.sym} -300 40 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 80 0 0 {name=p2 lab=rst}
C {opin.sym} -300 120 0 0 {name=p3 lab=q}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1000 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1001 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l1002 lab=clk_b}
C {lab_pin.sym} 20 0 0 0 {name=l1003 lab=vdd}
T {local clock inverse, minimum} -60 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MCN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l1004 lab=clk_b}
C {lab_pin.sym} 240 0 0 0 {name=l1005 lab=clk}
C {lab_pin.sym} 280 30 0 0 {name=l1006 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l1007 lab=vss}
T {local clock inverse, minimum} 200 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MT1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l1008 lab=m}
C {lab_pin.sym} 500 0 0 0 {name=l1009 lab=clk_b}
C {lab_pin.sym} 540 30 0 0 {name=l1010 lab=d}
C {lab_pin.sym} 540 0 0 0 {name=l1011 lab=vss}
T {master gate, open while clk is low} 460 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MT1P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l1012 lab=d}
C {lab_pin.sym} 760 0 0 0 {name=l1013 lab=clk}
C {lab_pin.sym} 800 30 0 0 {name=l1014 lab=m}
C {lab_pin.sym} 800 0 0 0 {name=l1015 lab=vdd}
T {master gate, open while clk is low} 720 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MMP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l1016 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l1017 lab=m}
C {lab_pin.sym} 1060 30 0 0 {name=l1018 lab=m_b}
C {lab_pin.sym} 1060 0 0 0 {name=l1019 lab=vdd}
T {master inverter, drives s through the slave gate} 980 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MMN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l1020 lab=m_b}
C {lab_pin.sym} 1280 0 0 0 {name=l1021 lab=m}
C {lab_pin.sym} 1320 30 0 0 {name=l1022 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l1023 lab=vss}
T {master inverter, drives s through the slave gate} 1240 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MMKP
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1024 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l1025 lab=m_b}
C {lab_pin.sym} 20 290 0 0 {name=l1026 lab=m}
C {lab_pin.sym} 20 260 0 0 {name=l1027 lab=vdd}
T {weak keeper, overdriven through the gate} -60 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MMKN
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l1028 lab=m}
C {lab_pin.sym} 240 260 0 0 {name=l1029 lab=m_b}
C {lab_pin.sym} 280 290 0 0 {name=l1030 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l1031 lab=vss}
T {weak keeper, overdriven through the gate} 200 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MT2N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l1032 lab=s}
C {lab_pin.sym} 500 260 0 0 {name=l1033 lab=clk}
C {lab_pin.sym} 540 290 0 0 {name=l1034 lab=m_b}
C {lab_pin.sym} 540 260 0 0 {name=l1035 lab=vss}
T {slave gate, open while clk is high} 460 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MT2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l1036 lab=m_b}
C {lab_pin.sym} 760 260 0 0 {name=l1037 lab=clk_b}
C {lab_pin.sym} 800 290 0 0 {name=l1038 lab=s}
C {lab_pin.sym} 800 260 0 0 {name=l1039 lab=vdd}
T {slave gate, open while clk is high} 720 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MSP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l1040 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l1041 lab=s}
C {lab_pin.sym} 1060 290 0 0 {name=l1042 lab=q}
C {lab_pin.sym} 1060 260 0 0 {name=l1043 lab=vdd}
T {output inverter, drives the state logic} 980 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MSN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l1044 lab=q}
C {lab_pin.sym} 1280 260 0 0 {name=l1045 lab=s}
C {lab_pin.sym} 1320 290 0 0 {name=l1046 lab=vss}
C {lab_pin.sym} 1320 260 0 0 {name=l1047 lab=vss}
T {output inverter, drives the state logic} 1240 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MSKP
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l1048 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l1049 lab=q}
C {lab_pin.sym} 20 550 0 0 {name=l1050 lab=s}
C {lab_pin.sym} 20 520 0 0 {name=l1051 lab=vdd}
T {weak keeper, overdriven through the gate} -60 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MSKN
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l1052 lab=s}
C {lab_pin.sym} 240 520 0 0 {name=l1053 lab=q}
C {lab_pin.sym} 280 550 0 0 {name=l1054 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l1055 lab=vss}
T {weak keeper, overdriven through the gate} 200 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MRP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l1056 lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l1057 lab=rst}
C {lab_pin.sym} 540 550 0 0 {name=l1058 lab=rst_b}
C {lab_pin.sym} 540 520 0 0 {name=l1059 lab=vdd}
T {reset inverse, minimum} 460 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=MRN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l1060 lab=rst_b}
C {lab_pin.sym} 760 520 0 0 {name=l1061 lab=rst}
C {lab_pin.sym} 800 550 0 0 {name=l1062 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l1063 lab=vss}
T {reset inverse, minimum} 720 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l1064 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l1065 lab=rst_b}
C {lab_pin.sym} 1060 550 0 0 {name=l1066 lab=s}
C {lab_pin.sym} 1060 520 0 0 {name=l1067 lab=vdd}
T {clear: s high, q low; the clock is held low in reset, so only the keeper resists} 980 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1300 520 0 0 {name=CWCB
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l1068 lab=clk_b}
C {lab_pin.sym} 1300 550 0 0 {name=l1069 lab=vss}
T {wire estimate} 1240 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=CWM
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l1070 lab=m}
C {lab_pin.sym} 0 810 0 0 {name=l1071 lab=vss}
T {wire estimate} -60 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 260 780 0 0 {name=CWMB
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 260 750 0 0 {name=l1072 lab=m_b}
C {lab_pin.sym} 260 810 0 0 {name=l1073 lab=vss}
T {wire estimate} 200 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 520 780 0 0 {name=CWS
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l1074 lab=s}
C {lab_pin.sym} 520 810 0 0 {name=l1075 lab=vss}
T {wire estimate} 460 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 780 780 0 0 {name=CWRB
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l1076 lab=rst_b}
C {lab_pin.sym} 780 810 0 0 {name=l1077 lab=vss}
T {wire estimate} 720 830 0 0 0.15 0.15 {layer=13}
