# thurs_cmfb: problems met on the way to the first cut

## Common-mode phase margin
With the OTA's top sources at 1 um and a 10 uA control branch, the mirror pole at vcmp sat near the common-mode crossover and the margin was 20 deg. The control branch now carries 26 uA into a 0.5 um mirror, and a capacitor from cmc to avss halves the sense gain at high frequency. The refreshed level of cmc does not depend on that capacitor. The margin is now 55 deg or more at every corner.
