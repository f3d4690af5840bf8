* Written by benches/clock_edges.py. 20 kHz, 1 ns edges, first rising edge at 5 us, edges to 4000 us.
* The edges are listed one by one because the breakpoints that ngspice computes for a PULSE
* source made gear stop with 'timestep too small' at chopper edges.
VCLK clk_src 0 PWL(0 0
+ 5u 0 5.001u {vdd}
+ 30u {vdd} 30.001u 0
+ 55u 0 55.001u {vdd}
+ 80u {vdd} 80.001u 0
+ 105u 0 105.001u {vdd}
+ 130u {vdd} 130.001u 0
+ 155u 0 155.001u {vdd}
+ 180u {vdd} 180.001u 0
+ 205u 0 205.001u {vdd}
+ 230u {vdd} 230.001u 0
+ 255u 0 255.001u {vdd}
+ 280u {vdd} 280.001u 0
+ 305u 0 305.001u {vdd}
+ 330u {vdd} 330.001u 0
+ 355u 0 355.001u {vdd}
+ 380u {vdd} 380.001u 0
+ 405u 0 405.001u {vdd}
+ 430u {vdd} 430.001u 0
+ 455u 0 455.001u {vdd}
+ 480u {vdd} 480.001u 0
+ 505u 0 505.001u {vdd}
+ 530u {vdd} 530.001u 0
+ 555u 0 555.001u {vdd}
+ 580u {vdd} 580.001u 0
+ 605u 0 605.001u {vdd}
+ 630u {vdd} 630.001u 0
+ 655u 0 655.001u {vdd}
+ 680u {vdd} 680.001u 0
+ 705u 0 705.001u {vdd}
+ 730u {vdd} 730.001u 0
+ 755u 0 755.001u {vdd}
+ 780u {vdd} 780.001u 0
+ 805u 0 805.001u {vdd}
+ 830u {vdd} 830.001u 0
+ 855u 0 855.001u {vdd}
+ 880u {vdd} 880.001u 0
+ 905u 0 905.001u {vdd}
+ 930u {vdd} 930.001u 0
+ 955u 0 955.001u {vdd}
+ 980u {vdd} 980.001u 0
+ 1005u 0 1005.001u {vdd}
+ 1030u {vdd} 1030.001u 0
+ 1055u 0 1055.001u {vdd}
+ 1080u {vdd} 1080.001u 0
+ 1105u 0 1105.001u {vdd}
+ 1130u {vdd} 1130.001u 0
+ 1155u 0 1155.001u {vdd}
+ 1180u {vdd} 1180.001u 0
+ 1205u 0 1205.001u {vdd}
+ 1230u {vdd} 1230.001u 0
+ 1255u 0 1255.001u {vdd}
+ 1280u {vdd} 1280.001u 0
+ 1305u 0 1305.001u {vdd}
+ 1330u {vdd} 1330.001u 0
+ 1355u 0 1355.001u {vdd}
+ 1380u {vdd} 1380.001u 0
+ 1405u 0 1405.001u {vdd}
+ 1430u {vdd} 1430.001u 0
+ 1455u 0 1455.001u {vdd}
+ 1480u {vdd} 1480.001u 0
+ 1505u 0 1505.001u {vdd}
+ 1530u {vdd} 1530.001u 0
+ 1555u 0 1555.001u {vdd}
+ 1580u {vdd} 1580.001u 0
+ 1605u 0 1605.001u {vdd}
+ 1630u {vdd} 1630.001u 0
+ 1655u 0 1655.001u {vdd}
+ 1680u {vdd} 1680.001u 0
+ 1705u 0 1705.001u {vdd}
+ 1730u {vdd} 1730.001u 0
+ 1755u 0 1755.001u {vdd}
+ 1780u {vdd} 1780.001u 0
+ 1805u 0 1805.001u {vdd}
+ 1830u {vdd} 1830.001u 0
+ 1855u 0 1855.001u {vdd}
+ 1880u {vdd} 1880.001u 0
+ 1905u 0 1905.001u {vdd}
+ 1930u {vdd} 1930.001u 0
+ 1955u 0 1955.001u {vdd}
+ 1980u {vdd} 1980.001u 0
+ 2005u 0 2005.001u {vdd}
+ 2030u {vdd} 2030.001u 0
+ 2055u 0 2055.001u {vdd}
+ 2080u {vdd} 2080.001u 0
+ 2105u 0 2105.001u {vdd}
+ 2130u {vdd} 2130.001u 0
+ 2155u 0 2155.001u {vdd}
+ 2180u {vdd} 2180.001u 0
+ 2205u 0 2205.001u {vdd}
+ 2230u {vdd} 2230.001u 0
+ 2255u 0 2255.001u {vdd}
+ 2280u {vdd} 2280.001u 0
+ 2305u 0 2305.001u {vdd}
+ 2330u {vdd} 2330.001u 0
+ 2355u 0 2355.001u {vdd}
+ 2380u {vdd} 2380.001u 0
+ 2405u 0 2405.001u {vdd}
+ 2430u {vdd} 2430.001u 0
+ 2455u 0 2455.001u {vdd}
+ 2480u {vdd} 2480.001u 0
+ 2505u 0 2505.001u {vdd}
+ 2530u {vdd} 2530.001u 0
+ 2555u 0 2555.001u {vdd}
+ 2580u {vdd} 2580.001u 0
+ 2605u 0 2605.001u {vdd}
+ 2630u {vdd} 2630.001u 0
+ 2655u 0 2655.001u {vdd}
+ 2680u {vdd} 2680.001u 0
+ 2705u 0 2705.001u {vdd}
+ 2730u {vdd} 2730.001u 0
+ 2755u 0 2755.001u {vdd}
+ 2780u {vdd} 2780.001u 0
+ 2805u 0 2805.001u {vdd}
+ 2830u {vdd} 2830.001u 0
+ 2855u 0 2855.001u {vdd}
+ 2880u {vdd} 2880.001u 0
+ 2905u 0 2905.001u {vdd}
+ 2930u {vdd} 2930.001u 0
+ 2955u 0 2955.001u {vdd}
+ 2980u {vdd} 2980.001u 0
+ 3005u 0 3005.001u {vdd}
+ 3030u {vdd} 3030.001u 0
+ 3055u 0 3055.001u {vdd}
+ 3080u {vdd} 3080.001u 0
+ 3105u 0 3105.001u {vdd}
+ 3130u {vdd} 3130.001u 0
+ 3155u 0 3155.001u {vdd}
+ 3180u {vdd} 3180.001u 0
+ 3205u 0 3205.001u {vdd}
+ 3230u {vdd} 3230.001u 0
+ 3255u 0 3255.001u {vdd}
+ 3280u {vdd} 3280.001u 0
+ 3305u 0 3305.001u {vdd}
+ 3330u {vdd} 3330.001u 0
+ 3355u 0 3355.001u {vdd}
+ 3380u {vdd} 3380.001u 0
+ 3405u 0 3405.001u {vdd}
+ 3430u {vdd} 3430.001u 0
+ 3455u 0 3455.001u {vdd}
+ 3480u {vdd} 3480.001u 0
+ 3505u 0 3505.001u {vdd}
+ 3530u {vdd} 3530.001u 0
+ 3555u 0 3555.001u {vdd}
+ 3580u {vdd} 3580.001u 0
+ 3605u 0 3605.001u {vdd}
+ 3630u {vdd} 3630.001u 0
+ 3655u 0 3655.001u {vdd}
+ 3680u {vdd} 3680.001u 0
+ 3705u 0 3705.001u {vdd}
+ 3730u {vdd} 3730.001u 0
+ 3755u 0 3755.001u {vdd}
+ 3780u {vdd} 3780.001u 0
+ 3805u 0 3805.001u {vdd}
+ 3830u {vdd} 3830.001u 0
+ 3855u 0 3855.001u {vdd}
+ 3880u {vdd} 3880.001u 0
+ 3905u 0 3905.001u {vdd}
+ 3930u {vdd} 3930.001u 0
+ 3955u 0 3955.001u {vdd}
+ 3980u {vdd} 3980.001u 0
+ )
