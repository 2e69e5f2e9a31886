* fingers of a pair as Magic writes them, for layout/merge.py's tests
.subckt pair VDD VSS INP INN OUT
X1 f1 INN tail VSS sg13_lv_nmos ad=2p pd=4u as=1p ps=3u w=10u l=5u pre_layout=0
X2 tail INN f1 VSS sg13_lv_nmos ad=9p pd=11u as=5p ps=7u w=10u
+ l=5u pre_layout=0
X3 f2 INP tail VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=5u pre_layout=0
X4 f2 INP tail VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=2u pre_layout=0
X5 f2 INP tail VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=5u pre_layout=0
X6 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=3u l=0.5u pre_layout=0
X7 tail VDD tail VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=3u l=0.5u pre_layout=0
X8 INP VSS cap_cmim l=40u w=40u
C1 f1 VSS 12.5f
.ends pair
