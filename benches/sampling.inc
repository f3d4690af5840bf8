* Written by benches/clock_edges.py. After each clk edge of clock.inc the ADC capacitors track from 12.5 to 24.5 us
* and, with sampled = 1, are reset to mid-scale from 1 to 11.5 us. With sampled = 0 they hold a copy of the output
* between the track windows instead. 1 ns edges, up to 300 us. The capacitors track at the operating point.
VTRACK track 0 PWL(0 {vdd}
+ 29.5u {vdd} 29.501u 0
+ 42.5u 0 42.501u {vdd}
+ 54.5u {vdd} 54.501u 0
+ 67.5u 0 67.501u {vdd}
+ 79.5u {vdd} 79.501u 0
+ 92.5u 0 92.501u {vdd}
+ 104.5u {vdd} 104.501u 0
+ 117.5u 0 117.501u {vdd}
+ 129.5u {vdd} 129.501u 0
+ 142.5u 0 142.501u {vdd}
+ 154.5u {vdd} 154.501u 0
+ 167.5u 0 167.501u {vdd}
+ 179.5u {vdd} 179.501u 0
+ 192.5u 0 192.501u {vdd}
+ 204.5u {vdd} 204.501u 0
+ 217.5u 0 217.501u {vdd}
+ 229.5u {vdd} 229.501u 0
+ 242.5u 0 242.501u {vdd}
+ 254.5u {vdd} 254.501u 0
+ 267.5u 0 267.501u {vdd}
+ 279.5u {vdd} 279.501u 0
+ 292.5u 0 292.501u {vdd}
+ 304.5u {vdd} 304.501u 0
+ )
VRESET reset 0 PWL(0 0
+ 31u 0 31.001u {vdd*sampled}
+ 41.5u {vdd*sampled} 41.501u 0
+ 56u 0 56.001u {vdd*sampled}
+ 66.5u {vdd*sampled} 66.501u 0
+ 81u 0 81.001u {vdd*sampled}
+ 91.5u {vdd*sampled} 91.501u 0
+ 106u 0 106.001u {vdd*sampled}
+ 116.5u {vdd*sampled} 116.501u 0
+ 131u 0 131.001u {vdd*sampled}
+ 141.5u {vdd*sampled} 141.501u 0
+ 156u 0 156.001u {vdd*sampled}
+ 166.5u {vdd*sampled} 166.501u 0
+ 181u 0 181.001u {vdd*sampled}
+ 191.5u {vdd*sampled} 191.501u 0
+ 206u 0 206.001u {vdd*sampled}
+ 216.5u {vdd*sampled} 216.501u 0
+ 231u 0 231.001u {vdd*sampled}
+ 241.5u {vdd*sampled} 241.501u 0
+ 256u 0 256.001u {vdd*sampled}
+ 266.5u {vdd*sampled} 266.501u 0
+ 281u 0 281.001u {vdd*sampled}
+ 291.5u {vdd*sampled} 291.501u 0
+ )
VCOPY copy 0 PWL(0 0
+ 29.5u 0 29.501u {vdd-vdd*sampled}
+ 42.5u {vdd-vdd*sampled} 42.501u 0
+ 54.5u 0 54.501u {vdd-vdd*sampled}
+ 67.5u {vdd-vdd*sampled} 67.501u 0
+ 79.5u 0 79.501u {vdd-vdd*sampled}
+ 92.5u {vdd-vdd*sampled} 92.501u 0
+ 104.5u 0 104.501u {vdd-vdd*sampled}
+ 117.5u {vdd-vdd*sampled} 117.501u 0
+ 129.5u 0 129.501u {vdd-vdd*sampled}
+ 142.5u {vdd-vdd*sampled} 142.501u 0
+ 154.5u 0 154.501u {vdd-vdd*sampled}
+ 167.5u {vdd-vdd*sampled} 167.501u 0
+ 179.5u 0 179.501u {vdd-vdd*sampled}
+ 192.5u {vdd-vdd*sampled} 192.501u 0
+ 204.5u 0 204.501u {vdd-vdd*sampled}
+ 217.5u {vdd-vdd*sampled} 217.501u 0
+ 229.5u 0 229.501u {vdd-vdd*sampled}
+ 242.5u {vdd-vdd*sampled} 242.501u 0
+ 254.5u 0 254.501u {vdd-vdd*sampled}
+ 267.5u {vdd-vdd*sampled} 267.501u 0
+ 279.5u 0 279.501u {vdd-vdd*sampled}
+ 292.5u {vdd-vdd*sampled} 292.501u 0
+ 304.5u 0 304.501u {vdd-vdd*sampled}
+ 317.5u {vdd-vdd*sampled} 317.501u 0
+ )
