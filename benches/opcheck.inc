* OPERATING-POINT CHECK
* Needs op run before it and the string variable prefix set to the top instance path. Every MOS
* operating point is written with its full instance name, because an extracted core renumbers its
* devices and toubra.post finds the OTA devices by their terminal nets in cells.spice.
.control
let op_outp = v(outp)
let op_outn = v(outn)
let op_vcm = v({$prefix}.vcm)
echo "outp $&op_outp" > op.txt
echo "outn $&op_outn" >> op.txt
echo "vcm $&op_vcm" >> op.txt
set altshow
show n : vds vdss > op_devices.txt
unset altshow
.endc
