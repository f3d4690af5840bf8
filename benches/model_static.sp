TOUBRA block figures for the behavioural model, choppers static
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500
.csparam vdd_level={vdd}

* clk_src low holds clk high and every chopper in phase 1
VDD vdd 0 {vdd} ac 0
VBR vbr 0 {vdd} ac 0
VCLK clk_src 0 0
VIMB imb vbr 0 ac 2
IREF vdd_dut iref 5u

XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 rst toubra

.control
set wr_singlescale
set wr_vecnames

* PHASE 1 OPERATING POINT
op
let vx = v(xdut.xp)-v(xdut.xn)
let vout = v(outp)-v(outn)
let inp_dc = v(inp)
let ap_dc = v(xdut.ap)
let xp_dc = v(xdut.xp)
let xn_dc = v(xdut.xn)
let fp_dc = v(xdut.fp)
let fn_dc = v(xdut.fn)
let outp_dc = v(outp)
let outn_dc = v(outn)
let ctrl_dc = v(xdut.ctrl)
echo "vx $&vx" > static_op.txt
echo "vout $&vout" >> static_op.txt
echo "inp $&inp_dc" >> static_op.txt
echo "ap $&ap_dc" >> static_op.txt
echo "xp $&xp_dc" >> static_op.txt
echo "xn $&xn_dc" >> static_op.txt
echo "fp $&fp_dc" >> static_op.txt
echo "fn $&fn_dc" >> static_op.txt
echo "outp $&outp_dc" >> static_op.txt
echo "outn $&outn_dc" >> static_op.txt
echo "ctrl $&ctrl_dc" >> static_op.txt

* OTA GAIN AND POLE
ac dec 20 1 1g
let vout = v(outp)-v(outn)
let vx = v(xdut.xp)-v(xdut.xn)
let vout_re = real(vout)
let vout_im = imag(vout)
let vx_re = real(vx)
let vx_im = imag(vx)
wrdata static_ota.dat vout_re vout_im vx_re vx_im

* SUPPLY COUPLING IN EACH PHASE
* Both supplies carry the ripple, as in the ripple bench.
alter vimb acmag=0
alter vdd acmag=1
alter vbr acmag=1
ac dec 20 10k 2meg
let vout = v(outp)-v(outn)
let vout_re = real(vout)
let vout_im = imag(vout)
wrdata static_supply1.dat vout_re vout_im
alter vclk dc=$&vdd_level
ac dec 20 10k 2meg
let vout = v(outp)-v(outn)
let vout_re = real(vout)
let vout_im = imag(vout)
wrdata static_supply2.dat vout_re vout_im
.endc
.end
