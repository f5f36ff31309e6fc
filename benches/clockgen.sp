clock generator timing and current
* ---------------------------------------------------------------
* clockgen.sp   clock generator timing and supply current
* ---------------------------------------------------------------

* supply, clock and reset
vdvdd   dvdd     0        {vdd}
vclk    clk_s    0        pulse(0 {vdd} 5n 50p 50p 12.45n 25n)
rclk    clk_s    clk      20
vrst    rst_s    0        pwl(0 0 3n 0 3.05n {vdd})
rrst    rst_s    rst_n    100

xdut    clk rst_n pha ss bpa bpb smpa smpa_b smpb smpb_b ama ama_b amb amb_b
+       lat dck dvdd 0 thurs_clockgen

* loads
* Switch and bootstrap gates as MIM capacitors of about 160 fF, Ss as 60 fF,
* the two comparator clocks as 40 fF, the sub-DAC strobe and pha as 20 fF.
xcama   ama      0  cap_cmim  w=10u  l=10u
xcamab  ama_b    0  cap_cmim  w=10u  l=10u
xcamb   amb      0  cap_cmim  w=10u  l=10u
xcambb  amb_b    0  cap_cmim  w=10u  l=10u
xcbpa   bpa      0  cap_cmim  w=10u  l=10u
xcbpb   bpb      0  cap_cmim  w=10u  l=10u
xcsa    smpa     0  cap_cmim  w=10u  l=10u
xcsab   smpa_b   0  cap_cmim  w=10u  l=10u
xcsb    smpb     0  cap_cmim  w=10u  l=10u
xcsbb   smpb_b   0  cap_cmim  w=10u  l=10u
xcss    ss       0  cap_cmim  w=6u   l=6u
xclat   lat      0  cap_cmim  w=5u   l=5u
xcdck   dck      0  cap_cmim  w=3.5u l=3.5u
xcpha   pha      0  cap_cmim  w=3.5u l=3.5u

.control
set num_threads=1
save v(clk) v(rst_n) v(pha) v(ss) v(bpa) v(bpb) v(smpa) v(smpb) v(ama) v(amb) v(lat) v(dck) v(dvdd) i(vdvdd)
tran 100p 85n

meas tran sup find v(dvdd) at=1n
let half = sup / 2

* gaps: amb falls and ama rises at the 1st and 3rd edges, the reverse at the 2nd and 4th
meas tran gab1 trig v(amb) val=$&half fall=1 targ v(ama) val=$&half rise=1
meas tran gab3 trig v(amb) val=$&half fall=2 targ v(ama) val=$&half rise=2
meas tran gba2 trig v(ama) val=$&half fall=1 targ v(amb) val=$&half rise=2
meas tran gba4 trig v(ama) val=$&half fall=2 targ v(amb) val=$&half rise=3

* sampling sequence at the 3rd edge (A stops sampling) and the 4th (B stops)
meas tran ssfall trig v(clk) val=$&half rise=3 targ v(ss) val=$&half fall=3
meas tran sspulse trig v(ss) val=$&half fall=3 targ v(ss) val=$&half rise=3
meas tran bpssa trig v(ss) val=$&half fall=3 targ v(bpa) val=$&half fall=2
meas tran bpssb trig v(ss) val=$&half fall=4 targ v(bpb) val=$&half fall=2
meas tran smpbpa trig v(bpa) val=$&half fall=2 targ v(smpa) val=$&half fall=2
meas tran smpbpb trig v(bpb) val=$&half fall=2 targ v(smpb) val=$&half fall=2
meas tran amsmpa trig v(smpa) val=$&half fall=2 targ v(ama) val=$&half rise=2
meas tran amsmpb trig v(smpb) val=$&half fall=2 targ v(amb) val=$&half rise=3
meas tran amfall trig v(clk) val=$&half rise=3 targ v(amb) val=$&half fall=2
meas tran bprise trig v(clk) val=$&half rise=3 targ v(bpb) val=$&half rise=2
meas tran latdel trig v(clk) val=$&half rise=3 targ v(lat) val=$&half rise=3
meas tran dcklat trig v(lat) val=$&half rise=3 targ v(dck) val=$&half rise=3
meas tran idd avg i(vdvdd) from=30n to=80n

let gmin = gab1
let gmax = gab1
foreach g gab3 gba2 gba4
  if $g < gmin
    let gmin = $g
  end
  if $g > gmax
    let gmax = $g
  end
end
let gmin = gmin * 1e9
let gmax = gmax * 1e9
let sspulse = sspulse * 1e9
let ssfall = ssfall * 1e9
let bpss = bpssa * 1e9
if bpssb < bpssa
  let bpss = bpssb * 1e9
end
let smpbp = smpbpa * 1e9
if smpbpb < smpbpa
  let smpbp = smpbpb * 1e9
end
let amsmp = amsmpa * 1e9
if amsmpb < amsmpa
  let amsmp = amsmpb * 1e9
end
let amfall = amfall * 1e9
let bprise = bprise * 1e9
let latdel = latdel * 1e9
let dcklat = dcklat * 1e9
let iclk = -idd * 1e6
echo "gap_min_ns = $&gmin"
echo "gap_max_ns = $&gmax"
echo "ss_fall_ns = $&ssfall"
echo "ss_pulse_ns = $&sspulse"
echo "bp_after_ss_ns = $&bpss"
echo "smp_after_bp_ns = $&smpbp"
echo "am_after_smp_ns = $&amsmp"
echo "am_fall_ns = $&amfall"
echo "bp_rise_ns = $&bprise"
echo "lat_delay_ns = $&latdel"
echo "dck_after_lat_ns = $&dcklat"
echo "clock_current_ua = $&iclk"
.endc

.end
