* Written by benches/clock_edges.py. 20 kHz, 1 ns edges, first rising edge at 5 us,
* high for the fraction duty of each period (a parameter of the deck).
* The edges are listed one by one because the breakpoints that ngspice computes for a PULSE
* source made gear stop with 'timestep too small' at chopper edges.
VCLK clk_src 0 PWL(0 0
+ 5u 0 5.001u {vdd}
+ {5u+duty*50u} {vdd} {5.001u+duty*50u} 0
+ 55u 0 55.001u {vdd}
+ {55u+duty*50u} {vdd} {55.001u+duty*50u} 0
+ 105u 0 105.001u {vdd}
+ {105u+duty*50u} {vdd} {105.001u+duty*50u} 0
+ 155u 0 155.001u {vdd}
+ {155u+duty*50u} {vdd} {155.001u+duty*50u} 0
+ 205u 0 205.001u {vdd}
+ {205u+duty*50u} {vdd} {205.001u+duty*50u} 0
+ 255u 0 255.001u {vdd}
+ {255u+duty*50u} {vdd} {255.001u+duty*50u} 0
+ 305u 0 305.001u {vdd}
+ {305u+duty*50u} {vdd} {305.001u+duty*50u} 0
+ 355u 0 355.001u {vdd}
+ {355u+duty*50u} {vdd} {355.001u+duty*50u} 0
+ 405u 0 405.001u {vdd}
+ {405u+duty*50u} {vdd} {405.001u+duty*50u} 0
+ 455u 0 455.001u {vdd}
+ {455u+duty*50u} {vdd} {455.001u+duty*50u} 0
+ 505u 0 505.001u {vdd}
+ {505u+duty*50u} {vdd} {505.001u+duty*50u} 0
+ 555u 0 555.001u {vdd}
+ {555u+duty*50u} {vdd} {555.001u+duty*50u} 0
+ 605u 0 605.001u {vdd}
+ {605u+duty*50u} {vdd} {605.001u+duty*50u} 0
+ 655u 0 655.001u {vdd}
+ {655u+duty*50u} {vdd} {655.001u+duty*50u} 0
+ )
