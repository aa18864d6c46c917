* COMPARATOR INPUT LOAD
* vref drives the inn side of ramis_cmp, biased by ramis_bias and with its inp from ramis_div, all
* from the bench's supply, as in the macro. The divider's hysteresis segment is shorted (ok high).
xbias vdd 0 0 pbias ramis_bias
xdiv vdd 0 0 vdd vdiv ramis_div
xcmp vdd 0 0 pbias vdiv vref cmp ramis_cmp
