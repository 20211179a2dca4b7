# Second fine DAC description, counts of 1 and 3, segments of 2 to 40 um
cell pta_dac
ports {IREF VREFM VREFP VTAIL F0 F1 F2 F3 F4 F5 F0B F1B F2B F3B F4B F5B AVDD VSS}
groups {
    bias_diode    {kind nfet w 1000 l 2000 count 1 drain IREF gate IREF source VSS}
    bias_leg      {kind nfet w 1000 l 2000 count 3 drain PREF gate IREF source VSS}
    reference     {kind pfet w 3000 l 8000 count 3 drain PREF gate PREF source AVDD}
    minus_leg     {kind pfet w 3000 l 8000 count 1 drain VREFM gate PREF source AVDD}
    plus_leg      {kind pfet w 3000 l 8000 count 5 drain VREFP gate PREF source AVDD}
    replica_minus {kind nfet w 2000 l 600 count 1 drain VREFM gate VREFM source VSS}
    replica_plus  {kind nfet w 2000 l 600 count 3 drain VREFP gate VREFP source VSS}
}
string {model sky130_fd_pr__res_xhigh_po_0p35 w 350 lengths {2000 40000 2005 31420 15485 38160 22225 6290 28970 13030 35710 19775 3840 26515 10580 33260 17325 40000 24065 8130 30805 14870 37550 21615 5675 28355 12420 35095 19160 3225 25905 9970 32645 16710 39385 23450 7515 30195 14260 36935 21000 5065 27740 11805 34485 18550 2615 25290 9355 32030 16095 38775 22840 6905 29580 13645 36325 20385 4450 27130 11195 33870 17935}}
switch {kind nfet w 1000 l 500}
