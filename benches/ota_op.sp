thurs ota operating point in the amplifying loop
* ---------------------------------------------------------------
* ota_op.sp   OTA headroom and current from a transient
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------
vavdd  avdd   0      {vdd}
vavddo avddo  0      {vdd}
vdvdd  dvdd   0      {vdd}
vvcm   vcms   0      0.6
rvcm   vcms   vcm    50
vdac   dacs   0      0.6
rdac   dacs   dac    50
vnext  nexts  0      0.4
rnext  nexts  next   50

* ---------------------------------------------------------------
* phases, 20 MHz path clock, 0.35 ns gap
* ---------------------------------------------------------------
vama   amas   0      pulse(0 {vdd} 0.5n 80p 80p 24.6n 50n)
vamab  amabs  0      pulse({vdd} 0 0.5n 80p 80p 24.6n 50n)
vamb   ambs   0      pulse(0 {vdd} 25.5n 80p 80p 24.6n 50n)
vambb  ambbs  0      pulse({vdd} 0 25.5n 80p 80p 24.6n 50n)
rama   amas   ama    50
ramab  amabs  ama_b  50
ramb   ambs   amb    50
rambb  ambbs  amb_b  50
* summing nodes held at vcmi for the first 200 ns, then released
vrst   rsts   0      pwl(0 {vdd} 200n {vdd} 200.08n 0)
rrst   rsts   rst    50

* ---------------------------------------------------------------
* blocks
* ---------------------------------------------------------------
xbias  vcmi vbp vbpc vbn vbnc avdd 0 thurs_bias
xota   sump sumn voutp voutn ama ama_b amb amb_b vbp vbpc vbn vbnc vcmp avddo 0 thurs_ota
xcmfb  voutp voutn vcm vbn vcmp ama ama_b amb amb_b avddo 0 thurs_cmfb

* ---------------------------------------------------------------
* feedback network and load, per side
* ---------------------------------------------------------------
xcfp   sump   voutp  cap_cmim w=18u l=18u
xcsp   sump   dac    cap_cmim w=18u l=18u
cpsp   sump   0      50f
xrsp   sump   rst    vcmi   0     sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xnsp   voutp  dvdd   nxp    0     sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
xcnp   nxp    next   cap_cmim w=18u l=18u
clp    voutp  0      100f

xcfn   sumn   voutn  cap_cmim w=18u l=18u
xcsn   sumn   dac    cap_cmim w=18u l=18u
cpsn   sumn   0      50f
xrsn   sumn   rst    vcmi   0     sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xnsn   voutn  dvdd   nxn    0     sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
xcnn   nxn    next   cap_cmim w=18u l=18u
cln    voutn  0      100f

* Start Newton near the settled levels, since the refreshed capacitor nodes
* have only switch leakage to define them.
.nodeset v(vbn)=0.47 v(vbp)=0.67 v(vbnc)=0.6 v(vbpc)=0.4 v(vcmp)=0.62 v(vcmi)=0.4 v(voutp)=0.6 v(voutn)=0.6 v(xcmfb.cmc)=0.47
+ v(xota.n1a)=0.5 v(xota.n1b)=0.5 v(xota.p1a)=0.65 v(xota.p1b)=0.65 v(xota.vgp)=0.65 v(xota.vgn)=0.5

.option method=gear reltol=1e-4

.control
set num_threads=1
save voutp voutn sump sumn vcmi vbn vbp vbnc vbpc vcmp xota.n1a xota.n1b xota.p1a xota.p1b xcmfb.cmc
save i(vavddo) i(vavdd)

save @n.xota.xmt.nsg13_lv_pmos[vds] @n.xota.xmt.nsg13_lv_pmos[vdss]
save @n.xota.xmia.nsg13_lv_pmos[vds] @n.xota.xmia.nsg13_lv_pmos[vdss]
save @n.xota.xmib.nsg13_lv_pmos[vds] @n.xota.xmib.nsg13_lv_pmos[vdss]
save @n.xota.xmsa.nsg13_lv_nmos[vds] @n.xota.xmsa.nsg13_lv_nmos[vdss]
save @n.xota.xmsb.nsg13_lv_nmos[vds] @n.xota.xmsb.nsg13_lv_nmos[vdss]
save @n.xota.xmnca.nsg13_lv_nmos[vds] @n.xota.xmnca.nsg13_lv_nmos[vdss]
save @n.xota.xmncb.nsg13_lv_nmos[vds] @n.xota.xmncb.nsg13_lv_nmos[vdss]
save @n.xota.xmpca.nsg13_lv_pmos[vds] @n.xota.xmpca.nsg13_lv_pmos[vdss]
save @n.xota.xmpcb.nsg13_lv_pmos[vds] @n.xota.xmpcb.nsg13_lv_pmos[vdss]
save @n.xota.xmpma.nsg13_lv_pmos[vds] @n.xota.xmpma.nsg13_lv_pmos[vdss]
save @n.xota.xmpmb.nsg13_lv_pmos[vds] @n.xota.xmpmb.nsg13_lv_pmos[vdss]
save @n.xota.xmonp.nsg13_lv_nmos[vds] @n.xota.xmonp.nsg13_lv_nmos[vdss]
save @n.xota.xmopp.nsg13_lv_pmos[vds] @n.xota.xmopp.nsg13_lv_pmos[vdss]
save @n.xota.xmonn.nsg13_lv_nmos[vds] @n.xota.xmonn.nsg13_lv_nmos[vdss]
save @n.xota.xmopn.nsg13_lv_pmos[vds] @n.xota.xmopn.nsg13_lv_pmos[vdss]
save @n.xota.xmopp.nsg13_lv_pmos[ids] @n.xota.xmonp.nsg13_lv_nmos[ids]
tran 20p 700n

* headroom near the end of an amb phase
let last = length(time) - 1
let headroom = 10
let h = abs(@n.xota.xmt.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xmt.nsg13_lv_pmos[vdss][last])
echo "xmt    headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmia.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xmia.nsg13_lv_pmos[vdss][last])
echo "xmia   headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmib.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xmib.nsg13_lv_pmos[vdss][last])
echo "xmib   headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmsa.nsg13_lv_nmos[vds][last]) - abs(@n.xota.xmsa.nsg13_lv_nmos[vdss][last])
echo "xmsa   headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmsb.nsg13_lv_nmos[vds][last]) - abs(@n.xota.xmsb.nsg13_lv_nmos[vdss][last])
echo "xmsb   headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmnca.nsg13_lv_nmos[vds][last]) - abs(@n.xota.xmnca.nsg13_lv_nmos[vdss][last])
echo "xmnca  headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmncb.nsg13_lv_nmos[vds][last]) - abs(@n.xota.xmncb.nsg13_lv_nmos[vdss][last])
echo "xmncb  headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmpca.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xmpca.nsg13_lv_pmos[vdss][last])
echo "xmpca  headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmpcb.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xmpcb.nsg13_lv_pmos[vdss][last])
echo "xmpcb  headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmpma.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xmpma.nsg13_lv_pmos[vdss][last])
echo "xmpma  headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmpmb.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xmpmb.nsg13_lv_pmos[vdss][last])
echo "xmpmb  headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmonp.nsg13_lv_nmos[vds][last]) - abs(@n.xota.xmonp.nsg13_lv_nmos[vdss][last])
echo "xmonp  headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmopp.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xmopp.nsg13_lv_pmos[vdss][last])
echo "xmopp  headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmonn.nsg13_lv_nmos[vds][last]) - abs(@n.xota.xmonn.nsg13_lv_nmos[vdss][last])
echo "xmonn  headroom $&h"
if h lt headroom
  let headroom = h
end
let h = abs(@n.xota.xmopn.nsg13_lv_pmos[vds][last]) - abs(@n.xota.xmopn.nsg13_lv_pmos[vdss][last])
echo "xmopn  headroom $&h"
if h lt headroom
  let headroom = h
end
let headroom_mv = headroom * 1000
echo "headroom_min_mv = $&headroom_mv"

* supply current of OTA and CMFB over the last two phases
meas tran iota avg i(vavddo) from=625n to=675n
meas tran ibias avg i(vavdd) from=625n to=675n
let ota_current_ua = -iota * 1e6
let bias_current_ua = -ibias * 1e6
echo "ota_current_ua = $&ota_current_ua"
echo "bias_current_ua = $&bias_current_ua"
let iq = abs(@n.xota.xmopp.nsg13_lv_pmos[ids][last]) * 1e6
echo "output_quiescent_ua = $&iq"
meas tran vocm avg v(voutp) from=625n to=675n
meas tran vcmi_avg avg v(vcmi) from=625n to=675n
let vod = (v(voutp)[last] - v(voutn)[last]) * 1000
echo "vod_mv $&vod"
wrdata $inputdir/ota_op.txt v(voutp) v(voutn) v(sump) v(xota.n1a) v(xota.p1a) v(xcmfb.cmc) v(vcmi)
.endc
.end
