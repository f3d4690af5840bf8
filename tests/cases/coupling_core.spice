* core netlist with known couplings, in the form that Magic's extraction writes
.subckt core vdd vss xp xn fp fn ph1 ph1b ph2 ph2b outp outn
X0 da xp tail tail sg13_hv_pmos w=10u l=1u
X1 db xn tail tail sg13_hv_pmos w=10u l=1u
X2 outn ph1 fp vss sg13_hv_nmos w=2u l=0.45u
X3 outp ph2 fn vss sg13_hv_nmos w=2u l=0.45u
X4 outp ph1b fn vdd sg13_hv_pmos w=4u l=0.45u
X5 outn ph2b fp vdd sg13_hv_pmos w=4u l=0.45u
C0 xp ph1 30a
C1 ph2 xp 0.01f
C2 xp ph1b 5e-18
C3 xp ph1 2a
C4 xn ph2 12a
C5 ph2b xn 4a
C6 xp fp 1.5f
C7 fn xn 0.25f
C8 xp fn 40a
C9 xp vss 20.2f
C10 xn vss 20.1f
.ends core
