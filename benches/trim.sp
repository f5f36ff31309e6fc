trim array: added CF against code, and closed-loop gain at codes 0, 64, 127
* ---------------------------------------------------------------
* trim.sp   CF trim arrays of the drawn core, in the amplifying connection
* ---------------------------------------------------------------

.param code = 64
.param acf  = 1
.param acs  = 0
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit6 = {floor(code/64) - 2*floor(code/128)}

* ---------------------------------------------------------------
* supplies, references and trim code
* ---------------------------------------------------------------

vavdd  avdd  0 {vdd}
vvcmi  vcmi  0 0.4
vinp   vinp  0 0.6
vinn   vinn  0 0.6
vhi    hi    0 {vdd}
vlo    lo    0 0

* AC sources on the references measure CS, those on the CF outer plates measure CF
vrefpa vrefpa 0 dc 0.8 ac {acs}
vrefna vrefna 0 dc 0.4 ac {acs}
vrefpb vrefpb 0 dc 0.8 ac {acs}
vrefnb vrefnb 0 dc 0.4 ac {acs}

* Bits as 0 or 1 V scaled by vdd, so that the sweep alters sources and never resets
vb0 b0 0 {bit0}
et0 t0 0 b0 0 {vdd}
vb1 b1 0 {bit1}
et1 t1 0 b1 0 {vdd}
vb2 b2 0 {bit2}
et2 t2 0 b2 0 {vdd}
vb3 b3 0 {bit3}
et3 t3 0 b3 0 {vdd}
vb4 b4 0 {bit4}
et4 t4 0 b4 0 {vdd}
vb5 b5 0 {bit5}
et5 t5 0 b5 0 {vdd}
vb6 b6 0 {bit6}
et6 t6 0 b6 0 {vdd}

* ---------------------------------------------------------------
* the drawn core twice: path A amplifying in xa, path B in xb
* ---------------------------------------------------------------

* The summing nodes are held by ammeters at vcmi, standing in for the OTA inputs.
* The CF outer plates are driven directly, the flip switches tie them to the outputs.
* The amplifying path's CS halves sit on the references; its input switches and
* bottom-plate switch are open, so its bridge node floats. The other path samples:
* its top plates on the inputs, its bottom plates and bridge node reset to vcmi
* through the bottom-plate switch and Ss.
vvcm   vcm   0 0.6
vsumpa a_sap 0 dc 0.4
vsumna a_san 0 dc 0.4
vcfap  a_cfap 0 dc 0.6 ac {acf}
vcfan  a_cfan 0 dc 0.6 ac {acf}
vsumpb b_sbp 0 dc 0.4
vsumnb b_sbn 0 dc 0.4
vcfbp  b_cfbp 0 dc 0.6 ac {acf}
vcfbn  b_cfbn 0 dc 0.6 ac {acf}

*  vinp vinn vcmi vcm tap1 tap2 sap cfap gap tan1 tan2 san cfan gan
*  tbp1 tbp2 sbp cfbp gbp tbn1 tbn2 sbn cfbn gbn ss bpa bpb trima0..6 trimb0..6 avdd avss
xa vinp vinn vcmi vcm vrefpa vrefpa a_sap a_cfap lo vrefna vrefna a_san a_cfan lo
+ vinp vinp a_sbp vinp hi vinn vinn a_sbn vinn hi hi lo hi
+ t0 t1 t2 t3 t4 t5 t6 t0 t1 t2 t3 t4 t5 t6 avdd 0 thurs_core

xb vinp vinn vcmi vcm vinp vinp b_sap vinp hi vinn vinn b_san vinn hi
+ vrefpb vrefpb b_sbp b_cfbp lo vrefnb vrefnb b_sbn b_cfbn lo hi hi lo
+ t0 t1 t2 t3 t4 t5 t6 t0 t1 t2 t3 t4 t5 t6 avdd 0 thurs_core

* ---------------------------------------------------------------
* code sweep
* ---------------------------------------------------------------

* The outputs are the imaginary parts of the summing-node currents at 1 MHz,
* where the switch resistances and junction leakage are negligible.
* A 1 Gohm shunt on every node gives the floating bridge and plate nodes a
* quick DC solution and moves the 1 MHz capacitances by under 1e-7.
.option rshunt=1e9

.control
set num_threads=1
let w = 2*pi*1e6

* CS of each path and side
* alter changes sources in place: 128 codes of the extracted core take about a minute
alter @vcfap[acmag] = 0
alter @vcfan[acmag] = 0
alter @vcfbp[acmag] = 0
alter @vcfbn[acmag] = 0
alter @vrefpa[acmag] = 1
alter @vrefna[acmag] = 1
alter @vrefpb[acmag] = 1
alter @vrefnb[acmag] = 1
ac lin 1 1e6 1e6
setplot const
let cs_ap = abs(imag(ac1.i(vsumpa)))/w
let cs_an = abs(imag(ac1.i(vsumna)))/w
let cs_bp = abs(imag(ac1.i(vsumpb)))/w
let cs_bn = abs(imag(ac1.i(vsumnb)))/w
destroy all

* CF with trim for every code
alter @vcfap[acmag] = 1
alter @vcfan[acmag] = 1
alter @vcfbp[acmag] = 1
alter @vcfbn[acmag] = 1
alter @vrefpa[acmag] = 0
alter @vrefna[acmag] = 0
alter @vrefpb[acmag] = 0
alter @vrefnb[acmag] = 0
let cf_ap = vector(128)
let cf_an = vector(128)
let cf_bp = vector(128)
let cf_bn = vector(128)
let k = 0
while k < 128
  let j = k
  let n = 0
  while n < 7
    let bit = j - 2*floor(j/2)
    alter vb$&n dc = $&bit
    let j = floor(j/2)
    let n = n + 1
  end
  ac lin 1 1e6 1e6
  let y_ap = abs(imag(i(vsumpa)))/const.w
  let y_an = abs(imag(i(vsumna)))/const.w
  let y_bp = abs(imag(i(vsumpb)))/const.w
  let y_bn = abs(imag(i(vsumnb)))/const.w
  let const.cf_ap[k] = y_ap
  let const.cf_an[k] = y_an
  let const.cf_bp[k] = y_bp
  let const.cf_bn[k] = y_bn
  setplot const
  destroy all
  let k = k + 1
end

* gains and steps
let g_ap = 1 + cs_ap/cf_ap
let g_an = 1 + cs_an/cf_an
let g_bp = 1 + cs_bp/cf_bp
let g_bn = 1 + cs_bn/cf_bn
let g_avg = (g_ap + g_an + g_bp + g_bn)/4
let cf_ap_ff = cf_ap*1e15
let cf_bp_ff = cf_bp*1e15
set width=160
print cf_ap_ff cf_bp_ff g_ap g_an g_bp g_bn > trim_gain.txt

let st_ap = vecmax(abs(g_ap[1,127] - g_ap[0,126]))
let st_an = vecmax(abs(g_an[1,127] - g_an[0,126]))
let st_bp = vecmax(abs(g_bp[1,127] - g_bp[0,126]))
let st_bn = vecmax(abs(g_bn[1,127] - g_bn[0,126]))
let step_pct = 100*max(max(st_ap, st_an), max(st_bp, st_bn))/2
let rise_ap = vecmax(g_ap[1,127] - g_ap[0,126])
let rise_an = vecmax(g_an[1,127] - g_an[0,126])
let rise_bp = vecmax(g_bp[1,127] - g_bp[0,126])
let rise_bn = vecmax(g_bn[1,127] - g_bn[0,126])
let monotonic = (max(max(rise_ap, rise_an), max(rise_bp, rise_bn)) lt 0)

let up_pct   = 100*(g_avg[0] - g_avg[64])/g_avg[64]
let down_pct = 100*(g_avg[64] - g_avg[127])/g_avg[64]
let range_pct = min(up_pct, down_pct)
let step_nominal_pct = 100*(g_avg[0] - g_avg[127])/127/2
let gain_code0   = g_avg[0]
let gain_code64  = g_avg[64]
let gain_code127 = g_avg[127]
let e64 = abs(vector(4))
let e64[0] = abs(g_ap[64] - 2)
let e64[1] = abs(g_an[64] - 2)
let e64[2] = abs(g_bp[64] - 2)
let e64[3] = abs(g_bn[64] - 2)
let gain64_error_pct = 100*vecmax(e64)/2
let cs_ff = cs_ap*1e15
let cf64_ff = cf_ap[64]*1e15
let trim_span_ff = (cf_ap[127] - cf_ap[0])*1e15

echo "range_pct = $&range_pct"
echo "step_pct = $&step_pct"
echo "step_nominal_pct = $&step_nominal_pct"
echo "monotonic = $&monotonic"
echo "gain_code0 = $&gain_code0"
echo "gain_code64 = $&gain_code64"
echo "gain_code127 = $&gain_code127"
echo "gain64_error_pct = $&gain64_error_pct"
echo "cs_ff = $&cs_ff"
echo "cf64_ff = $&cf64_ff"
echo "trim_span_ff = $&trim_span_ff"
.endc

.end
