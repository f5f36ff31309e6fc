# thurs_logic

## Reset bound inside the input delay
The first flow run missed setup by 0.322 ns at the slow corner and 0.132 ns at the
fast corner, both on rst_n into the reset synchroniser. The SDC bounded rst_n with
set_max_delay 5 ns, which counts from the clock edge and so already held the 5 ns
input delay of every port, and the recovery time of the flop put the path over.

## Fix
The bound is now 10 ns, which leaves 5 ns for the wire after the input delay. The
run then gave a worst slack of 0.209 ns at the slow corner and 0.134 ns at the fast
corner, both on hold, with no routing or antenna violations.

## Phase input at reset
The model resets sample_path to 0 (path A), while the clock generator holds pha low in
reset, which corresponds to sample_path = 1. Either way the synchroniser keeps the trim
registers in reset over edges 0 and 1, so the first code loaded after reset is path B's
at edge 2, where B starts sampling. The stage's pha is the inverse of sample_path and
needs an inverter between the two.
