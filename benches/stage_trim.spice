* ---------------------------------------------------------------
* stage_trim.spice   static trim codes from parameters ta0..tb6
* ---------------------------------------------------------------

vta0 trima0 0 {ta0*vdd}
vta1 trima1 0 {ta1*vdd}
vta2 trima2 0 {ta2*vdd}
vta3 trima3 0 {ta3*vdd}
vta4 trima4 0 {ta4*vdd}
vta5 trima5 0 {ta5*vdd}
vta6 trima6 0 {ta6*vdd}
vtb0 trimb0 0 {tb0*vdd}
vtb1 trimb1 0 {tb1*vdd}
vtb2 trimb2 0 {tb2*vdd}
vtb3 trimb3 0 {tb3*vdd}
vtb4 trimb4 0 {tb4*vdd}
vtb5 trimb5 0 {tb5*vdd}
vtb6 trimb6 0 {tb6*vdd}

