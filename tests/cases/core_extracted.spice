* kakra_core as the extraction writes it, cut down to one device of each kind
.subckt kakra_core base_p base_n lo_p lo_n if_p if_n vgp tail vdd gnd
X0 xinj_src_n vgp em_n vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 em_p vgp xinj_src_p vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X2 vdd vdd vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.5u pre_layout=0
X13 xgm_em_n1 tail gnd rppd l=1.28u w=2u
X16 xgm_em_p1 tail gnd rppd l=1.28u w=2u
X27 vdd xinj_src_n gnd rppd l=1.65u w=2u
X36 vdd xinj_src_p gnd rppd l=1.65u w=2u
X38 if_p lo_n em_n gnd npn13g2 nx=2
X40 if_n lo_n em_p gnd npn13g2 nx=2
X43 gnd gnd gnd gnd npn13g2 nx=1
X48 if_n lo_p em_n gnd npn13g2 nx=2
X49 if_p lo_p em_p gnd npn13g2 nx=2
XGM_XQ1A em_p base_p xgm_em_p1 gnd npn13g2 nx=2
XGM_XQ2A em_n base_n xgm_em_n1 gnd npn13g2 nx=2
C0 em_p gnd 8.1f
C1 em_p em_n 7.4f
+ $ a continuation of a capacitor line
Rfloat0 net_10_475_n6_14 0 1e15
.ends kakra_core
