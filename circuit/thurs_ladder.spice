* ---------------------------------------------------------------
* thurs_ladder.spice   rppd threshold ladder with decoupled taps
* ---------------------------------------------------------------

.subckt thurs_ladder vrefp vrefn vthh vthl avdd avss

* ladder of eight equal units
* Each unit is 5 kohm (19 squares of 260 ohm plus heads), 40 kohm in all, 10 uA from 0.4 V.
* Taps sit three units from each end so that they stay at vcm +- VR/8.
xr1  vrefp  n1     avss  rppd  w=1u  l=19u
xr2  n1     n2     avss  rppd  w=1u  l=19u
xr3  n2     vthh   avss  rppd  w=1u  l=19u
xr4  vthh   n4     avss  rppd  w=1u  l=19u
xr5  n4     vthl   avss  rppd  w=1u  l=19u
xr6  vthl   n6     avss  rppd  w=1u  l=19u
xr7  n6     n7     avss  rppd  w=1u  l=19u
xr8  n7     vrefn  avss  rppd  w=1u  l=19u

* tap decoupling
* The comparators' input gates pull the taps down together when they latch, and
* the threshold moves with the common-mode gap between the taps and the input.
* 2 pF on each tap keeps that kick near 6 mV.
xch  vthh   avss   cap_cmim  w=36u  l=36u
xcl  vthl   avss   cap_cmim  w=36u  l=36u

.ends thurs_ladder
