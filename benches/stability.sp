thurs differential and common-mode loop gain
* ---------------------------------------------------------------
* stability.sp   loop gain of the amplifying configuration
* ---------------------------------------------------------------
.param inj_v=1 inj_i=0 inj_ph=180

* ---------------------------------------------------------------
* supplies, references, phases held with path A amplifying
* ---------------------------------------------------------------
vavdd  avdd   0      {vdd}
vdvdd  dvdd   0      {vdd}
vvcm   vcms   0      0.6
rvcm   vcms   vcm    50
vdac   dacs   0      0.6
rdac   dacs   dac    50
vnext  nexts  0      0.4
rnext  nexts  next   50
vama   amas   0      {vdd}
vamab  amabs  0      0
vamb   ambs   0      0
vambb  ambbs  0      {vdd}
rama   amas   ama    50
ramab  amabs  ama_b  50
ramb   ambs   amb    50
rambb  ambbs  amb_b  50

* ---------------------------------------------------------------
* blocks
* ---------------------------------------------------------------
xbias  vcmi vbp vbpc vbn vbnc avdd 0 thurs_bias
xota   sump sumn voap voan ama ama_b amb amb_b vbp vbpc vbn vbnc vcmp avdd 0 thurs_ota
xcmfb  voutp voutn vcm vbn vcmp ama ama_b amb amb_b avdd 0 thurs_cmfb

* ---------------------------------------------------------------
* loop break at the OTA outputs, voltage and current injection
* ---------------------------------------------------------------
vinjp  voutp  voap   dc 0 ac {inj_v}
vinjn  voutn  voan   dc 0 ac {inj_v} {inj_ph}
iinjp  0      voutp  dc 0 ac {inj_i}
iinjn  0      voutn  dc 0 ac {inj_i} {inj_ph}

* ---------------------------------------------------------------
* feedback network and load, per side
* ---------------------------------------------------------------
xcfp   sump   voutp  cap_cmim w=18u l=18u
xcsp   sump   dac    cap_cmim w=18u l=18u
cpsp   sump   0      50f
xnsp   voutp  dvdd   nxp    0     sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
xcnp   nxp    next   cap_cmim w=18u l=18u
clp    voutp  0      100f

xcfn   sumn   voutn  cap_cmim w=18u l=18u
xcsn   sumn   dac    cap_cmim w=18u l=18u
cpsn   sumn   0      50f
xnsn   voutn  dvdd   nxn    0     sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
xcnn   nxn    next   cap_cmim w=18u l=18u
cln    voutn  0      100f

* ---------------------------------------------------------------
* operating point of the capacitor-only nodes
* ---------------------------------------------------------------
* Each capacitor-only node gets its settled switched-capacitor level through
* 1e15 H, which is open above a few hertz: the summing nodes sit at vcmi with a
* differential servo, cmc at the level its refreshed capacitors hold, and the
* PMOS output gates one level shift above the NMOS gates.
bdcp   dcsp   0      v = v(vcmi) + (v(voutp) - v(voutn))
bdcn   dcsn   0      v = v(vcmi) - (v(voutp) - v(voutn))
ldcp   dcsp   sump   1e15
ldcn   dcsn   sumn   1e15
bdcc   dccmc  0      v = max(min(0.5 * (v(voutp) + v(voutn)) - v(vcm) + v(vbn), v(avdd) - 0.1), 0.1)
ldcc   dccmc  xcmfb.cmc 1e15
bdpa   dcp1a  0      v = min(v(xota.n1a) + v(xota.vgp) - v(xota.vgn), v(avdd) - 0.1)
bdpb   dcp1b  0      v = min(v(xota.n1b) + v(xota.vgp) - v(xota.vgn), v(avdd) - 0.1)
ldpa   dcp1a  xota.p1a  1e15
ldpb   dcp1b  xota.p1b  1e15

* The gate servos are clamped inside the supply and Newton starts near the
* settled levels, because beyond the rails the off refresh switches conduct
* and give a second, latched solution.
.nodeset v(vbn)=0.47 v(vbp)=0.67 v(vbnc)=0.6 v(vbpc)=0.4 v(vcmp)=0.62 v(vcmi)=0.4 v(voap)=0.6 v(voan)=0.6 v(voutp)=0.6 v(voutn)=0.6 v(xcmfb.cmc)=0.47
+ v(xota.n1a)=0.5 v(xota.n1b)=0.5 v(xota.p1a)=0.65 v(xota.p1b)=0.65 v(xota.vgp)=0.65 v(xota.vgn)=0.5

.control
set num_threads=1
save voutp voutn voap voan sump sumn i(vinjp) i(vinjn)

* differential: voltage, then current injection
ac dec 20 10 10g
alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 20 10 10g
* common mode: voltage, then current injection
alterparam inj_v=1
alterparam inj_i=0
alterparam inj_ph=0
reset
ac dec 20 10 10g
alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 20 10 10g

* Middlebrook's double-injection loop gain from the two runs of each mode
let tv_dm = -ac1.v(voap) / ac1.v(voutp)
let iab_dm = -ac2.i(vinjp)
let ti_dm = -iab_dm / (iab_dm + 1)
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -ac3.v(voap) / ac3.v(voutp)
let iab_cm = -ac4.i(vinjp)
let ti_cm = -iab_cm / (iab_cm + 1)
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)

let mag_dm = db(t_dm)
let ph_dm = 180 / pi * cph(t_dm)
let mag_cm = db(t_cm)
let ph_cm = 180 / pi * cph(t_cm)
let ota_gain = -(ac1.v(voap) - ac1.v(voan)) / (ac1.v(sump) - ac1.v(sumn))
let gain_db = db(ota_gain)

meas ac fc_dm when mag_dm = 0 fall = 1
meas ac phc_dm find ph_dm at = fc_dm
meas ac fc_cm when mag_cm = 0 fall = 1
meas ac phc_cm find ph_cm at = fc_cm
meas ac gain_lf find gain_db at = 1e3
meas ac loop_lf find mag_dm at = 1e3

let margin_deg = 180 + phc_dm
let cm_margin_deg = 180 + phc_cm
let beta_fu_mhz = fc_dm / 1e6
let cm_fu_mhz = fc_cm / 1e6
let dc_gain_db = gain_lf
let beta = 10^((loop_lf - gain_lf) / 20)
echo "margin_deg = $&margin_deg"
echo "cm_margin_deg = $&cm_margin_deg"
echo "beta_fu_mhz = $&beta_fu_mhz"
echo "cm_fu_mhz = $&cm_fu_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "beta = $&beta"
wrdata $inputdir/loop.txt mag_dm ph_dm mag_cm ph_cm
.endc
.end
