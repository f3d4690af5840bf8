TOUBRA capacitances at xp for the behavioural model, choppers static in phase 1
* The terminal voltages (inp_dc, ap_dc, xp_dc, xn_dc, fp_dc, fn_dc, outp_dc, outn_dc, ctrl_dc) are the
* amplifier's phase-1 operating point, given as parameters by toubra.model.
.include spice/toubra.spice
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* clk held high keeps every chopper in phase 1
VDD vdd_dut 0 {vdd}
VCLK clk 0 {vdd}
IREF vdd_dut iref 5u
RREF vdd_dut iref 100Meg

XBIAS vdd_dut 0 iref vbp vbpc vbnc vbn vcm bias
XCLOCKS vdd_dut 0 clk 0 ph1 ph1b ph2 ph2b hold clocks

* GAIN SETTING
* g1 g0 as in the amplifier for the deck's gain (8, 16, 32 or 64), decoded once for every copy below
.param gain=32
VG1 g1 0 {gain > 24 ? vdd : 0}
VG0 g0 0 {(gain > 12 && gain < 24) || gain > 48 ? vdd : 0}
XDECODER vdd_dut 0 g1 g0 en1 en1b en2 en2b en4 en4b decoder

* CIN, CFB AND THE NETWORK'S OWN LOAD
* Each copy drives one terminal with 1 V ac and reads the current into the held xp.
XNIN in_ap in_an in_xp in_xn in_fp in_fn vcm vcm vcm 0 en1 en1b en2 en2b en4 en4b vdd_dut 0 vbn network
VINAP in_ap 0 {ap_dc} ac 1
VINAN in_an 0 {ap_dc}
VINXP in_xp 0 {xp_dc}
VINXN in_xn 0 {xn_dc}
VINFP in_fp 0 {fp_dc}
VINFN in_fn 0 {fn_dc}

XNFB fb_ap fb_an fb_xp fb_xn fb_fp fb_fn vcm vcm vcm 0 en1 en1b en2 en2b en4 en4b vdd_dut 0 vbn network
VFBAP fb_ap 0 {ap_dc}
VFBAN fb_an 0 {ap_dc}
VFBXP fb_xp 0 {xp_dc}
VFBXN fb_xn 0 {xn_dc}
VFBFP fb_fp 0 {fp_dc} ac 1
VFBFN fb_fn 0 {fn_dc}

XNX nx_ap nx_an nx_xp nx_xn nx_fp nx_fn vcm vcm vcm 0 en1 en1b en2 en2b en4 en4b vdd_dut 0 vbn network
VNXAP nx_ap 0 {ap_dc}
VNXAN nx_an 0 {ap_dc}
VNXXP nx_xp 0 {xp_dc} ac 1
VNXXN nx_xn 0 {xn_dc}
VNXFP nx_fp 0 {fp_dc}
VNXFN nx_fn 0 {fn_dc}

* PSEUDO-RESISTOR
* 2 mV either side of xp's operating point across one side's pseudo-resistor pair
XNR nr_ap nr_an nr_xp nr_xn nr_fp nr_fn vcm vcm vcm 0 en1 en1b en2 en2b en4 en4b vdd_dut 0 vbn network
VNRAP nr_ap 0 {ap_dc}
VNRAN nr_an 0 {ap_dc}
VNRXP nr_xp 0 {xp_dc+2m}
VNRXN nr_xn 0 {xn_dc}
VNRFP nr_fp 0 {xp_dc-2m}
VNRFN nr_fn 0 {fn_dc}

* PAIR INPUT
* Differential drive of the core's xp and xn with every other terminal held, so the tail is an ac ground.
* The held outputs open the common-mode loop, so its control line is held at its operating point too.
XCORE vdd_dut 0 c_inp c_inn c_ap c_an c_xp c_xn c_fp c_fn c_outp c_outn ph1 ph1b ph2 ph2b vbp vbpc vbnc vbn vcm c_ctrl c_ctrl core
VCCTRL c_ctrl 0 {ctrl_dc}
VCINP c_inp 0 {inp_dc}
VCINN c_inn 0 {inp_dc}
VCAP c_ap 0 {ap_dc}
VCAN c_an 0 {ap_dc}
VCXP c_xp 0 {xp_dc} ac 0.5
VCXN c_xn 0 {xn_dc} ac 0.5 180
VCFP c_fp 0 {fp_dc}
VCFN c_fn 0 {fn_dc}
VCOUTP c_outp 0 {outp_dc}
VCOUTN c_outn 0 {outn_dc}

.control
set wr_singlescale
set wr_vecnames
op
let pseudo_current = i(vnrxp)
echo "current $&pseudo_current" > pseudo.txt
echo "voltage 4e-3" >> pseudo.txt
ac lin 1 20k 20k
let cin_re = real(i(vinxp))
let cin_im = imag(i(vinxp))
let cfb_re = real(i(vfbxp))
let cfb_im = imag(i(vfbxp))
let node_re = real(i(vnxxp))
let node_im = imag(i(vnxxp))
let pair_re = real(i(vcxp))
let pair_im = imag(i(vcxp))
wrdata caps.dat cin_re cin_im cfb_re cfb_im node_re node_im pair_re pair_im
.endc
.end
