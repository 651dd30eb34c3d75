Loop gain and phase margin of each integrator's differential and common-mode loops
* Each fixture is one integrator's OTA, CMFB and capacitors with its switches frozen:
* t = transfer (branch capacitors on the virtual grounds), h = hold (only the 0.88 pF
* coupling capacitor), r = reset (transfer load with CI shorted by an on switch).
* The loop is broken at each OTA output by Tian's method: a 0 V probe source between the
* output (xp, xn) and its loads (yp, yn) and a current injected at the output side. The probes
* carry no DC, so the operating point is undisturbed. Excited in antiphase they give the
* differential loop, in phase the common-mode loop; the two excitations and the voltage and
* current injections are four AC runs.
* Nodes on capacitors only get 10 Mohm DC paths, which set no loop above 10 kHz: each virtual
* ground to vcm plus half its own output's differential level (edcp, edcn), and each cmfb node
* from ecm, which holds it at the DC level the refresh would set, vbcm + (yp + yn)/2 - vcm.
* The virtual grounds take no common mode from the outputs on purpose. A plain resistor from
* each output closed the common mode through the input pair too, and the operating point then
* fell into the state with every output at 0 V and the pair off. The paths are 10 Mohm and not
* 1 Gohm because the off leakage of the frozen lvt switches outweighed 1 Gohm on hot ff devices and
* latched the deck at ff, 1.62 V, 85 C. Their poles sit near 8 kHz, two decades under the
* crossovers, and moved no margin by more than 1.6 degrees at the corners. These resistors are
* fixture parts and noiseless paths in spirit; they only fix the operating point.

.subckt stage vdd vss vcm ibias xp xn yp yn br br_b gr gr_b rs rs_b p1 p1_b p2 p2_b ci=7.3824p cbr=4.02p cload=3p
xota vdd vss vga vgb xp xn cmfb vbcm ibias tp tn ota
xcm vdd vss yp yn vcm vbcm cmfb p1 p1_b p2 p2_b cmfb
ecm cmdc 0 vol='(v(yp)+v(yn))/2 - v(vcm) + v(vbcm)'
rcm cmdc cmfb 10meg

* integrating capacitors; on each output 2% of CI for its bottom plate and 170 fF for the OTA's
* own share (Miller and sense bottom plates, wiring), as integ1 and integ3 carry them
cip yp vgb {ci}
cin yn vga {ci}
cbip yp vss {0.02*ci+170f}
cbin yn vss {0.02*ci+170f}
edcp dcp 0 vol='v(vcm) + (v(yp)-v(yn))/2'
edcn dcn 0 vol='v(vcm) - (v(yp)-v(yn))/2'
rdcp dcp vgb 10meg
rdcn dcn vga 10meg

* reset switches across CI
xrsp yp vgb rs rs_b vdd vss tg
xrsn yn vga rs rs_b vdd vss tg

* unswitched coupling capacitor and switched branch capacitance on each virtual ground
czp vgb vcm 0.88p
czn vga vcm 0.88p
xbrp vgb bp br br_b vdd vss tg
xbrn vga bn br br_b vdd vss tg
cbrp bp vcm {cbr}
cbrn bn vcm {cbr}
xgrp bp vcm gr gr_b vdd vss tg
xgrn bn vcm gr gr_b vdd vss tg
cwp vgb vss 50f
cwn vga vss 50f

* next stages
clp yp vss {cload}
cln yn vss {cload}
.ends stage

vdd vdd 0 {vdd}
vcmsrc vcmin 0 0.9
rcmsrc vcmin vcm 100
vhigh vh 0 {vdd}
rhi vh hi 1k
rlo lo 0 1k

iref0 vdd iref0 10u
xbias0 vdd 0 iref0 ib1 ib2 ib3 ibt0 bias
ribt0 ibt0 0 1k
iref1 vdd iref1 10u
xbias1 vdd 0 iref1 ib4 ib5 ib6 ibt1 bias
ribt1 ibt1 0 1k
iref2 vdd iref2 10u
xbias2 vdd 0 iref2 ib7 ib8 ib9 ibt2 bias
ribt2 ibt2 0 1k

* integrator 1, transfer
xi1t vdd 0 vcm ib1 xp_i1t xn_i1t yp_i1t yn_i1t hi lo lo hi lo hi lo hi hi lo stage ci=7.3824p cbr=4.02p cload=3p
vpp_i1t xp_i1t yp_i1t dc 0 ac 0
vpn_i1t xn_i1t yn_i1t dc 0 ac 0
ipp_i1t 0 xp_i1t dc 0 ac 0
ipn_i1t 0 xn_i1t dc 0 ac 0
* integrator 1, hold
xi1h vdd 0 vcm ib2 xp_i1h xn_i1h yp_i1h yn_i1h lo hi hi lo lo hi lo hi hi lo stage ci=7.3824p cbr=4.02p cload=3p
vpp_i1h xp_i1h yp_i1h dc 0 ac 0
vpn_i1h xn_i1h yn_i1h dc 0 ac 0
ipp_i1h 0 xp_i1h dc 0 ac 0
ipn_i1h 0 xn_i1h dc 0 ac 0
* integrator 1, reset
xi1r vdd 0 vcm ib3 xp_i1r xn_i1r yp_i1r yn_i1r hi lo lo hi hi lo lo hi hi lo stage ci=7.3824p cbr=4.02p cload=3p
vpp_i1r xp_i1r yp_i1r dc 0 ac 0
vpn_i1r xn_i1r yn_i1r dc 0 ac 0
ipp_i1r 0 xp_i1r dc 0 ac 0
ipn_i1r 0 xn_i1r dc 0 ac 0
* integrator 2, transfer
xi2t vdd 0 vcm ib4 xp_i2t xn_i2t yp_i2t yn_i2t hi lo lo hi lo hi lo hi hi lo stage ci=6.0456p cbr=1.12p cload=3p
vpp_i2t xp_i2t yp_i2t dc 0 ac 0
vpn_i2t xn_i2t yn_i2t dc 0 ac 0
ipp_i2t 0 xp_i2t dc 0 ac 0
ipn_i2t 0 xn_i2t dc 0 ac 0
* integrator 2, hold
xi2h vdd 0 vcm ib5 xp_i2h xn_i2h yp_i2h yn_i2h lo hi hi lo lo hi lo hi hi lo stage ci=6.0456p cbr=1.12p cload=3p
vpp_i2h xp_i2h yp_i2h dc 0 ac 0
vpn_i2h xn_i2h yn_i2h dc 0 ac 0
ipp_i2h 0 xp_i2h dc 0 ac 0
ipn_i2h 0 xn_i2h dc 0 ac 0
* integrator 2, reset
xi2r vdd 0 vcm ib6 xp_i2r xn_i2r yp_i2r yn_i2r hi lo lo hi hi lo lo hi hi lo stage ci=6.0456p cbr=1.12p cload=3p
vpp_i2r xp_i2r yp_i2r dc 0 ac 0
vpn_i2r xn_i2r yn_i2r dc 0 ac 0
ipp_i2r 0 xp_i2r dc 0 ac 0
ipn_i2r 0 xn_i2r dc 0 ac 0
* integrator 3, transfer
xi3t vdd 0 vcm ib7 xp_i3t xn_i3t yp_i3t yn_i3t hi lo lo hi lo hi lo hi hi lo stage ci=7.3824p cbr=2.02p cload=5p
vpp_i3t xp_i3t yp_i3t dc 0 ac 0
vpn_i3t xn_i3t yn_i3t dc 0 ac 0
ipp_i3t 0 xp_i3t dc 0 ac 0
ipn_i3t 0 xn_i3t dc 0 ac 0
* integrator 3, hold
xi3h vdd 0 vcm ib8 xp_i3h xn_i3h yp_i3h yn_i3h lo hi hi lo lo hi lo hi hi lo stage ci=7.3824p cbr=2.02p cload=5p
vpp_i3h xp_i3h yp_i3h dc 0 ac 0
vpn_i3h xn_i3h yn_i3h dc 0 ac 0
ipp_i3h 0 xp_i3h dc 0 ac 0
ipn_i3h 0 xn_i3h dc 0 ac 0
* integrator 3, reset
xi3r vdd 0 vcm ib9 xp_i3r xn_i3r yp_i3r yn_i3r hi lo lo hi hi lo lo hi hi lo stage ci=7.3824p cbr=2.02p cload=5p
vpp_i3r xp_i3r yp_i3r dc 0 ac 0
vpn_i3r xn_i3r yn_i3r dc 0 ac 0
ipp_i3r 0 xp_i3r dc 0 ac 0
ipn_i3r 0 xn_i3r dc 0 ac 0

* Start the operating point on the working branch. Leakage of the frozen lvt switches competes
* with the DC paths, and without these hints the transient fallback of the operating point
* found states with the outputs near 0.6 V and the tail in triode.
.nodeset v(yp_i1t)=0.9 v(yn_i1t)=0.9 v(xi1t.vga)=0.9 v(xi1t.vgb)=0.9 v(xi1t.cmfb)=0.6
.nodeset v(yp_i1h)=0.9 v(yn_i1h)=0.9 v(xi1h.vga)=0.9 v(xi1h.vgb)=0.9 v(xi1h.cmfb)=0.6
.nodeset v(yp_i1r)=0.9 v(yn_i1r)=0.9 v(xi1r.vga)=0.9 v(xi1r.vgb)=0.9 v(xi1r.cmfb)=0.6
.nodeset v(yp_i2t)=0.9 v(yn_i2t)=0.9 v(xi2t.vga)=0.9 v(xi2t.vgb)=0.9 v(xi2t.cmfb)=0.6
.nodeset v(yp_i2h)=0.9 v(yn_i2h)=0.9 v(xi2h.vga)=0.9 v(xi2h.vgb)=0.9 v(xi2h.cmfb)=0.6
.nodeset v(yp_i2r)=0.9 v(yn_i2r)=0.9 v(xi2r.vga)=0.9 v(xi2r.vgb)=0.9 v(xi2r.cmfb)=0.6
.nodeset v(yp_i3t)=0.9 v(yn_i3t)=0.9 v(xi3t.vga)=0.9 v(xi3t.vgb)=0.9 v(xi3t.cmfb)=0.6
.nodeset v(yp_i3h)=0.9 v(yn_i3h)=0.9 v(xi3h.vga)=0.9 v(xi3h.vgb)=0.9 v(xi3h.cmfb)=0.6
.nodeset v(yp_i3r)=0.9 v(yn_i3r)=0.9 v(xi3r.vga)=0.9 v(xi3r.vgb)=0.9 v(xi3r.cmfb)=0.6

.control
op
echo "info: output cm of the first fixture $&v(yp_i1t) $&v(yn_i1t)"

* differential loop: probes in antiphase, voltage injection (ac1) then current (ac2)
foreach f i1t i1h i1r i2t i2h i2r i3t i3h i3r
  alter vpp_$f acmag = 1
  alter vpn_$f acmag = 1
  alter vpn_$f acphase = 180
  alter ipn_$f acphase = 180
end
ac dec 20 10 1g
foreach f i1t i1h i1r i2t i2h i2r i3t i3h i3r
  let vx_$f = (v(xp_$f) - v(xn_$f))/2
  let ix_$f = (i(vpp_$f) - i(vpn_$f))/2
end
foreach f i1t i1h i1r i2t i2h i2r i3t i3h i3r
  alter vpp_$f acmag = 0
  alter vpn_$f acmag = 0
  alter ipp_$f acmag = 1
  alter ipn_$f acmag = 1
end
ac dec 20 10 1g
foreach f i1t i1h i1r i2t i2h i2r i3t i3h i3r
  let vx_$f = (v(xp_$f) - v(xn_$f))/2
  let ix_$f = (i(vpp_$f) - i(vpn_$f))/2
end

* common-mode loop: probes in phase, voltage injection (ac3) then current (ac4)
foreach f i1t i1h i1r i2t i2h i2r i3t i3h i3r
  alter vpp_$f acmag = 1
  alter vpn_$f acmag = 1
  alter vpn_$f acphase = 0
  alter ipp_$f acmag = 0
  alter ipn_$f acmag = 0
  alter ipn_$f acphase = 0
end
ac dec 20 10 1g
foreach f i1t i1h i1r i2t i2h i2r i3t i3h i3r
  let vx_$f = (v(xp_$f) + v(xn_$f))/2
  let ix_$f = (i(vpp_$f) + i(vpn_$f))/2
end
foreach f i1t i1h i1r i2t i2h i2r i3t i3h i3r
  alter vpp_$f acmag = 0
  alter vpn_$f acmag = 0
  alter ipp_$f acmag = 1
  alter ipn_$f acmag = 1
end
ac dec 20 10 1g
foreach f i1t i1h i1r i2t i2h i2r i3t i3h i3r
  let vx_$f = (v(xp_$f) + v(xn_$f))/2
  let ix_$f = (i(vpp_$f) + i(vpn_$f))/2
end

* Tian's loop gain from the two injections, phase unwrapped from its low-frequency value.
* pm is cleared before each fixture, so a failed measure leaves 0 and not the last fixture's margin.
let worstdiff = 360
let worstcm = 360
foreach f i1t i1h i1r i2t i2h i2r i3t i3h i3r
  let t = -1/(1-1/(2*(ac1.ix_$f*ac2.vx_$f - ac1.vx_$f*ac2.ix_$f) + ac1.vx_$f + ac2.ix_$f))
  let tdb = db(t)
  let tph = cph(t)*180/pi - 360*floor((cph(t)[0]*180/pi + 180)/360)
  let pm = 0
  meas ac fu_diff_$f when tdb=0 fall=1
  meas ac ph_diff_$f find tph at=fu_diff_$f
  let pm = 180 + ph_diff_$f
  let fu = fu_diff_$f/1e6
  echo "info: diff $f pm $&pm deg at $&fu MHz"
  if pm < worstdiff
    let worstdiff = pm
  end

  let t = -1/(1-1/(2*(ac3.ix_$f*ac4.vx_$f - ac3.vx_$f*ac4.ix_$f) + ac3.vx_$f + ac4.ix_$f))
  let tdb = db(t)
  let tph = cph(t)*180/pi - 360*floor((cph(t)[0]*180/pi + 180)/360)
  let pm = 0
  meas ac fu_cm_$f when tdb=0 fall=1
  meas ac ph_cm_$f find tph at=fu_cm_$f
  let pm = 180 + ph_cm_$f
  let fu = fu_cm_$f/1e6
  echo "info: cm $f pm $&pm deg at $&fu MHz"
  if pm < worstcm
    let worstcm = pm
  end
end
echo "pm_diff_deg = $&worstdiff"
echo "pm_cm_deg = $&worstcm"
.endc
.end
