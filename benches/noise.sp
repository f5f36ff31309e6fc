thurs input-referred noise of the amplifying configuration
* ---------------------------------------------------------------
* noise.sp   OTA noise plus sampled kT/C
* ---------------------------------------------------------------
* ---------------------------------------------------------------
* supplies, references, phases held with path A amplifying
* ---------------------------------------------------------------
vavdd  avdd   0      {vdd}
vdvdd  dvdd   0      {vdd}
vvcm   vcms   0      0.6
rvcm   vcms   vcm    50
vdac   dacs   0      0.6 ac 1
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
xota   sump sumn voutp voutn ama ama_b amb amb_b vbp vbpc vbn vbnc vcmp avdd 0 thurs_ota
xcmfb  voutp voutn vcm vbn vcmp ama ama_b amb amb_b avdd 0 thurs_cmfb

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
.nodeset v(vbn)=0.47 v(vbp)=0.67 v(vbnc)=0.6 v(vbpc)=0.4 v(vcmp)=0.62 v(vcmi)=0.4 v(voutp)=0.6 v(voutn)=0.6 v(xcmfb.cmc)=0.47
+ v(xota.n1a)=0.5 v(xota.n1b)=0.5 v(xota.p1a)=0.65 v(xota.p1b)=0.65 v(xota.vgp)=0.65 v(xota.vgn)=0.5

* absolute temperature of the run
btemp  tabs   0      v = temper + 273.15
rtemp  tabs   0      1meg

.control
set num_threads=1
save all
op
let tk = v(tabs)
set tkelvin = "$&tk"

* OTA and switch noise at the differential output, referred to the stage input by the gain of 2
noise v(voutp, voutn) vdac dec 20 1k 10g 1
setplot noise2
let ota_in = sqrt(onoise_total^2) / 2

* sampled kT/C of CS + CF on both sides
let tk = $tkelvin
let boltzmann = 1.380649e-23
let csample = 1e-12
let ktc = sqrt(2 * boltzmann * tk / csample)

let input_uv = sqrt(ota_in^2 + ktc^2) * 1e6
let ota_uv = ota_in * 1e6
let ktc_uv = ktc * 1e6
echo "ota_uv = $&ota_uv"
echo "ktc_uv = $&ktc_uv"
echo "input_uv = $&input_uv"
.endc
.end
