.subckt ramis_out vdd vss pd pbias cmp ok rst_n sleep
* LOW-SUPPLY HOLD
* Two PMOS diodes carry the zero-VGS leakage of xhsink, so hsense rises once vdd passes about two
* Vsg at that current, and the xhn stack then pulls holdx down against the pull-ups. At ss_cold
* the stack runs on tenths of a nA, and hsense lags the supply on fast ramps: at 1u/2u and 2.3u/1u,
* without xhkick, the hold let go at 0.98 V on a 1 ms ramp and not at all on 10 and 100 us.
* 2u/2u: the diode stack, twice the current of 1u/2u for the same drop
xhd1 vdd hd1 hd1 vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhd2 hd1 hsense hsense hd1 sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 x 2.3u/1u: zero-VGS sink, to match the diodes; a wider sink raises the release voltage. At eight
* times the current (8u/2u diodes) the stack drew 197 nA at ff_hot.
xhsink1 hsense vss vss vss sg13_lv_nmos w=2.3u l=1u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
xhsink2 hsense vss vss vss sg13_lv_nmos w=2.3u l=1u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u

* The weak pull-up is gated from hsense, two diodes below vdd at rest, where it draws 1.4 nA at tt
* and 7.0 nA at ff_hot (DC, schematic). Below about 0.4 V hsense sits at vss, and its full VSG must
* outrun the pull-down's zero-VGS leakage: the hold is asserted from 0.08 to 0.11 V, and asserts
* again at 0.68 to 0.75 V on a falling supply (DC, extracted, ss and ff at 0 and 70 C, tt).
* 0.15u/10u: four in series, as it rests against the pull-down
xhw1 vdd hsense hw1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhw2 hw1 hsense hw2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhw3 hw2 hsense hw3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhw4 hw3 hsense holdx vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* The strong pull-up is on while the wake-up timer is held or running and pd is low, so holdx
* follows a fast edge from the first tenths of a volt, and is off at rest and in power-down. It
* sets the release: 0.77 to 0.93 V on 10 us to 10 ms ramps at ss_cold, 0 and 70 C (hold_release,
* extracted), and 0.70 to 0.81 V at DC over the corners. Enabled by the ready timer instead, it let
* holdx lie low up to 0.48 V at ss and 70 C and then switched in one regenerative step through the
* ready timer's reset.
* 0.15u/0.5u: enable, by pd and by the wake-up timer
xhe1 vdd pd hs0 vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhe2 hs0 wdone hs1 vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.15u/10u: two in series, about 90 nA at tt while enabled
xhl1 hs1 vss hs2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhl2 hs2 vss hs3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.15u/1u: short, a small gate on hsense
xhp hs3 hsense holdx vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.3u/0.13u: three in series. The short device's halo threshold keeps the stack's zero-VGS
* leakage far under the weak pull-up at low supply: a single 0.3u/2u leaked 49 pA at tt and 0.2 V
* and held holdx low up to 0.44 V on a 10 ms ramp. Devices of 0.25u to 1u let rst_n of the cell
* alone rise at 0.22 to 0.63 V on a 10 ms ramp at ff_hot.
xhn1 holdx hsense hn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhn2 hn1 hsense hn2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhn3 hn2 hsense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 40 fF from vdd: hsense follows a ramp of 10 us to 1 ms at ss_cold, where the stack's current
* lags it. Without it the hold let go at 1.01 V on a 10 us ramp at ss_cold and 0 C; with 20 fF at
* 0.981 V at 70 C, 18 mV below the falling threshold.
xhkick vdd hsense cap_cmim w=5.16u l=5.16u
* Assert the hold at a fast power-up as well. The stack capacitance drags hsense up with the edge,
* so hsense is loaded and holdx is lifted with the supply. Larger capacitors delay the release on
* 10 to 100 us ramps at ss, where the stack carries tens of pA.
* 3.4 fF and 9.4 fF: the hold then covers a 1 us edge at every corner
xhcap hsense vss cap_cmim w=1.5u l=1.5u
xhup vdd holdx cap_cmim w=2.5u l=2.5u

* DEEP-DIP DETECTOR
* mem keeps the supply level of before a dip. On a slow fall, or down to 0.5 to 0.65 V, xkn carries
* the charge that xkp lets out of mem, so mem follows vdd a threshold above it. Below that xkn is
* off, mem stays up, and kill rises from mem and empties hsense and both timer capacitors, so a
* deep dip restarts the sequence as a power-up does.
* 1u/1u: diode that charges mem with the supply
xkd mem mem vdd mem sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 60 fF: its charge rate on a 10 us edge, about 4 nA, sets where xkn lets go of mem
xkc mem vss cap_cmim w=6.3u l=6.3u
* 1u/0.13u: turns on once vdd is a threshold below mem
xkp kill vdd mem mem sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.3u/10u thick oxide: 4 nA at 0.5 to 0.65 V over corners and 50 to 150 nA at 0.85 V, so only
* a fall below the operating range escapes it. A thin-oxide device here carries mem down to 0.25 V.
xkn kill vdd vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/0.13u: discharge hsense and the timers
xkh hsense kill vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkr rcap kill vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkw wcap kill vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* full-swing hold
* 0.15u/2u: long, holdx moves with the supply
xhb1 holdb holdx vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhb2 holdb holdx vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* drives the timer resets and the rst_n pull-down gate
xhh1 hold holdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhh2 hold holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WAKE-UP TIMER
* Reset by pd, by the hold and by the comparator reading "supply low" (sx high), so reset is
* released only after the comparator has read "good" for the whole timer.
* 0.3u/0.5u PMOS and 0.3u/0.13u NMOS: small logic. The kit's short NMOS has the higher threshold
* (halo), so off at ff and 70 C it leaks 0.29 nA where a 0.3u/0.5u one leaks 3.2 nA.
xwn1 wresetb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwn2 wresetb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwn3 wresetb sx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwp1 wr1 pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwp2 wr2 hold wr1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwp3 wresetb sx wr2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwr1 wreset wresetb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwr2 wreset wresetb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* 2u/4u: twice the unit bias source, about 20 nA at tt while the timer runs
xwsrc wcap pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.3u/0.13u: discharges the capacitor in a few ns, and leaks little against 7 nA
xwrst wcap wreset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 40 fF beside about 20 fF of gates and 37 fF of wiring in the drawn cell. 54 fF from 1u/4u took
* 8.5 us at ss_cold from the comparator's decision, and the wake-up 20.0 us in all.
xwcap wcap vss cap_cmim w=5.2u l=5.2u

* 0.15u/10u: long pair on the slow ramp, to limit the crowbar current
xwi1 wdn wcap vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwi2 wdn wcap vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* small logic
xwd1 wdone wdn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwd2 wdone wdn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* READY TIMER
* A quarter-width copy of the reference's M3, M4 and M5 stack leaks at zero VGS, and a 1 : 8 PMOS
* mirror charges the capacitor with that current up to vdd. The cascodes hold the copy's drain near
* 45 mV, as in the reference, so DIBL does not multiply its current. Its source is at vss, without
* the body effect that stalls a source-tied copy near mid-supply, so it leaks 2 to 3 times the
* reference's own unit.
* 2.5u/2u: a quarter of an M3 unit
xrl3 rl3 vss vss vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 10.75u/2u: M4 and M5 at the reference's 4.3 times the M3 width
xrl4 rl4 vss rl3 vss sg13_lv_nmos w=10.75u l=2u ng=1 as=3.655p ad=3.655p ps=22.18u pd=22.18u
xrl5 rmir rl3 rl4 vss sg13_lv_nmos w=10.75u l=2u ng=1 as=3.655p ad=3.655p ps=22.18u pd=22.18u
* 1u/4u and 8u/4u: mirror diode and output, long for matching at leakage currents. At 1 : 4 the
* timer ran 469 us from the hold's release at ss_cold (out_hold, 100 us ramp), on the copy's
* steady 18 pA; at 1 : 16 it had not ended 400 us after the ramp.
xrmd rmir rmir vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrmo rcap rmir vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 0.3u/0.13u: reset by the hold only; leaks far less than the mirror output
xrrst rcap hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 25 fF beside 34 fF of wiring and about 20 fF of gates in the drawn cell. With 50 fF the timer ran
* 206 to 229 us from the hold's release at ss_cold (out_hold), and rst_n was not released before
* the ripple deck's triangle at 0.32 ms.
xrcap rcap vss cap_cmim w=4.08u l=4.08u

* 0.15u/4u: long pair on the slow ramp, to limit the crowbar current. At 0.15u/10u rdn crossed the
* NOR's threshold so slowly at ss_cold that a deep-dip run stopped there with "timestep too small".
xri1 rdn rcap vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xri2 rdn rcap vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* rdone = not (rdn or hold)
* small logic
xrd1 rd1 hold vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd3 rdone rdn rd1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd2 rdone rdn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd4 rdone hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SCHMITT INPUT
* Levels on cmp, the cell alone with cmp ramped slowly, 0 to 70 C (rising, falling):
*   ss at 1.14 V  770 to 772 mV, 318 to 322 mV
*   tt at 1.2 V   831 to 832 mV, 343 to 348 mV
*   ff at 1.26 V  890 to 893 mV, 373 to 381 mV
*   0.6 V         344 to 370 mV, 154 to 166 mV
* Both stay outside 0.38 to 0.62 of vdd, where cmp moves when it lingers at half the supply with
* 0.12 vdd of ripple. Between the levels the feedback path draws 0.4 to 1.2 uA.
* 0.15u/2u PMOS and 0.15u/6u NMOS: balanced near mid-supply with little gate on cmp; stacks of
* 0.15u/4u and 0.15u/12u slowed cmp enough to add 0.7 us to the wake-up at ss_cold
xsp1 sp cmp vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp2 sx cmp sp vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn2 sx cmp sn vss sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn1 sn cmp vss vss sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.15u/1u: feedback, sets the spread of the two levels
xspf sp sx vss vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsnf sn sx vdd vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* small logic
xso1 okraw sx vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xso2 okraw sx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COMPARATOR HOLD
* sleep = not (pdb and rdone): the comparator stays in its "supply low" state through power-down,
* the hold and the ready timer, so it reads "good" only by deciding.
* small logic
xsl1 pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsl2 pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsl3 sleep pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsl4 sleep rdone vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsl5 sleep pdb sl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsl6 sl1 rdone vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OK GATING
* okn = not (okraw and wdone and rdone and holdb)
* small logic
xa1 okn okraw na1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa2 na1 wdone na2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa3 na2 rdone na3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa4 na3 holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa5 okn okraw vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa6 okn wdone vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa7 okn rdone vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa8 okn holdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HYSTERESIS GATING
* ok = okraw and rdone and holdb. The wake-up timer is left out, so the tap switches on the
* comparator's own decision. Waiting for the timer let supply noise at the rising threshold
* toggle the comparator, and each toggle restarted the timer.
* small logic
xh1 hysn okraw nh1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh2 nh1 rdone nh2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh3 nh2 holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh4 hysn okraw vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh5 hysn rdone vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh6 hysn holdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drives the hysteresis switch gate in the divider
xok1 ok hysn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xok2 ok hysn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RESET DRIVER
* rst_n = not (okn or hold); the hold NMOS is the low-supply pull-down
* 1u/0.13u: two in series still charge 1 pF well within 1 us at 0.85 V, ss
xdp1 dr1 okn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp2 rst_n hold dr1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/0.13u: discharges 1 pF in about 30 ns, and holds rst_n low on a rising supply from 0.4 V
xdn1 rst_n okn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2 rst_n hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ramis_out
