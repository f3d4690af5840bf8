* extracted core with one device per gate finger, in the form that Magic writes
.subckt core vdd vss xp tail da vbn folda kout ctrl
X0 da xp tail vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X1 tail xp da vdd sg13_hv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1u
X2 da xp tail vdd sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u
X3 vdd vdd vdd vdd sg13_hv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1u
X4 folda vbn vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=5u l=8u pre_layout=0
X5 folda vbn vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=5u l=4u
X6 xp vss rhigh l=100u w=0.5u
C0 xp tail 1.2f
C1 da vss 0.5f
X7 kout chain_1 vss rhigh l=100u w=0.5u
X8 chain_2 chain_1 vss rhigh l=100u w=0.5u
X9 chain_2 chain_3 vss rhigh l=100u w=0.5u
X10 chain_3 ctrl vss rhigh l=100u w=0.5u
C2 chain_1 vss 3f
C3 chain_3 vdd 2f
C4 chain_1 chain_3 1f
.ends core
