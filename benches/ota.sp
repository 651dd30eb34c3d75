OTA open-loop gain, GBW, saturation margins and current
* The CMFB is frozen with its refresh capacitors on the outputs (p2 held high). Its
* cmfb node sits on capacitors only, so a 1 Gohm fixture (ecm, rcm) restores the DC level
* that the refresh would set, vbcm + (outp + outn)/2 - vcm; it has no effect above 1 Hz.
* The loop is closed at DC only, through 1 Gohm from each output to the opposite input, and
* the inputs take the signal through 1 F. Each output carries the transfer-phase load:
* 3 pF of next-stage sampling capacitors and CI = 7.3824 pF into a 4.9 pF virtual ground,
* which has a 1 Gohm DC path to vcm.

vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
iref vdd iref 10u
vcmsrc vcmin 0 0.9
rcmsrc vcmin vcm 100

* frozen phases through 1 kohm
vhigh hi 0 {vdd}
rp1 p1 0 1k
rp1b p1_b hi 1k
rp2 p2 hi 1k
rp2b p2_b 0 1k

xbias vdd 0 iref ib1 ib2 ib3 ibt bias
rib2 ib2 0 1k
rib3 ib3 0 1k
ribt ibt 0 1k

xdut vddo 0 inp inn outp outn cmfb vbcm ib1 tp tn ota
xcm vdd 0 outp outn vcm vbcm cmfb p1 p1_b p2 p2_b cmfb

ecm cmdc 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(vbcm)'
rcm cmdc cmfb 1g

* DC feedback and AC drive
rfp outn inp 1g
rfn outp inn 1g
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp sp1 1k
rsn sn sn1 1k
cinp sp1 inp 1
cinn sn1 inn 1

* transfer-phase load
clp outp 0 3p
cln outn 0 3p
cip outp vgp 7.3824p
cin outn vgn 7.3824p
cvgp vgp 0 4.9p
cvgn vgn 0 4.9p
rvgp vgp vcm 1g
rvgn vgn vcm 1g

.control
op
let idd = -i(vddo)*1e6
let vdsp = @m.xdut.xin_p.msky130_fd_pr__nfet_01v8[vds]
let vdsatp = @m.xdut.xin_p.msky130_fd_pr__nfet_01v8[vdsat]
let vdsn = @m.xdut.xin_n.msky130_fd_pr__nfet_01v8[vds]
let vdsatn = @m.xdut.xin_n.msky130_fd_pr__nfet_01v8[vdsat]
let pairmargin = vdsp - vdsatp
if (vdsn - vdsatn) < pairmargin
  let pairmargin = vdsn - vdsatn
end
let tailmargin = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let vocm = (v(outp) + v(outn))/2
let vtcm = (v(tp) + v(tn))/2
echo "ota_current_ua = $&idd"
echo "ota_pair_margin_v = $&pairmargin"
echo "ota_tail_margin_v = $&tailmargin"
echo "info: output cm $&vocm, first-stage cm $&vtcm, cmfb $&v(cmfb), vbcm $&v(vbcm), tail $&v(xdut.tail)"

ac dec 20 0.1 1e9
let adb = db(v(outp) - v(outn))
meas ac gain_db find adb at=1
meas ac gbw_hz when adb=0 fall=1
let gbw = gbw_hz/1e6
echo "ota_gain_db = $&gain_db"
echo "ota_gbw_mhz = $&gbw"
.endc
.end
