# Fine DAC description for the layout and netlist tests
cell pta_dac
ports {IREF VREFM VREFP VTAIL F0 F1 F2 F3 F4 F5 F0B F1B F2B F3B F4B F5B AVDD VSS}
groups {
    bias_diode    {kind nfet w 2000 l 4000 count 2 drain IREF gate IREF source VSS}
    bias_leg      {kind nfet w 2000 l 4000 count 7 drain PREF gate IREF source VSS}
    reference     {kind pfet w 2000 l 4000 count 12 drain PREF gate PREF source AVDD}
    minus_leg     {kind pfet w 2000 l 4000 count 13 drain VREFM gate PREF source AVDD}
    plus_leg      {kind pfet w 2000 l 4000 count 47 drain VREFP gate PREF source AVDD}
    replica_minus {kind nfet w 4000 l 4000 count 2 drain VREFM gate VREFM source VSS}
    replica_plus  {kind nfet w 4000 l 4000 count 2 drain VREFP gate VREFP source VSS}
}
string {model sky130_fd_pr__res_xhigh_po_0p35 w 350 lengths {6700 6765 6835 6905 6970 7040 7110 7185 7255 7330 7400 7475 7550 7625 7700 7780 7855 7935 8015 8095 8175 8255 8340 8425 8505 8590 8680 8765 8855 8940 9030 9120 9210 9305 9395 9490 9585 9680 9780 9875 9975 10075 10175 10280 10380 10485 10590 10695 10800 10910 11020 11130 11240 11355 11465 11580 11695 11815 11930 12050 12170 12295 12415}}
switch {kind nfet w 1000 l 500}
