* Filter channel

* Switched capacitors K2 to K5 and the two integrating capacitors of one biquad.
* Counts are cap_mim_m3_1 units of 4.95 x 4.95 um. K3 and K4 are whole units plus one smaller
* square cap, so k3 and k4 must each carry a fractional part of at least 0.05.
.subckt chan vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n
+ a1sn a1op a1sp a1on a2sn a2op a2sp a2on
+ ph1_e ph1_e_b ph1_l ph1_l_b ph2_e ph2_e_b ph2_l ph2_l_b
+ cint1=286 cint2=286 k2=7 k3=1.4 k4=1.4 k5=7
.param unit=4.95 k3whole={floor(k3)} k3side={unit*sqrt(k3-floor(k3))}
+ k4whole={floor(k4)} k4side={unit*sqrt(k4-floor(k4))}
* plate loads to substrate per unit (bottom plate on metal3, top plate wiring)
.param bottom_ff=0.5f top_ff=0.1f

* integrating capacitors, top plate on the summing side
xcint1a a1sn a1op sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={cint1} m={cint1}
xcint1b a1sp a1on sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={cint1} m={cint1}
xcint2a a2sn a2op sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={cint2} m={cint2}
xcint2b a2sp a2on sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={cint2} m={cint2}
cb1a a1op vss {bottom_ff*cint1}
cb1b a1on vss {bottom_ff*cint1}
cb2a a2op vss {bottom_ff*cint2}
cb2b a2on vss {bottom_ff*cint2}
ct1a a1sn vss {top_ff*cint1}
ct1b a1sp vss {top_ff*cint1}
ct2a a2sn vss {top_ff*cint2}
ct2b a2sp vss {top_ff*cint2}

* K2, from the low-pass output into A1 without delay (-K2 LP)
xk2p r1n k2p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={k2} m={k2}
xk2n r1p k2n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={k2} m={k2}
ck2p k2p vss {bottom_ff*k2}
ck2n k2n vss {bottom_ff*k2}
xs2p o2p k2p ph1_l ph1_l_b vdd vss tgate_lvt
xs2n o2n k2n ph1_l ph1_l_b vdd vss tgate_lvt
xs2pr k2p vcm ph2_l ph2_l_b vdd vss tgate_lvt
xs2nr k2n vcm ph2_l ph2_l_b vdd vss tgate_lvt

* K3, band-pass damping, sampled in phase 2 and crossed (-K3 BP)
xk3p r1p k3p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={k3whole} m={k3whole}
xk3n r1n k3n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={k3whole} m={k3whole}
xk3pf r1p k3p sky130_fd_pr__cap_mim_m3_1 w={k3side} l={k3side} mult=1 m=1
xk3nf r1n k3n sky130_fd_pr__cap_mim_m3_1 w={k3side} l={k3side} mult=1 m=1
ck3p k3p vss {bottom_ff*k3}
ck3n k3n vss {bottom_ff*k3}
xs3p o1p k3p ph2_l ph2_l_b vdd vss tgate_lvt
xs3n o1n k3n ph2_l ph2_l_b vdd vss tgate_lvt
xs3pr k3p vcm ph1_l ph1_l_b vdd vss tgate_lvt
xs3nr k3n vcm ph1_l ph1_l_b vdd vss tgate_lvt

* K4, input, sampled in phase 2 (+K4 IN)
* The input plates are shorted to each other in phase 1, because the input common mode is vdd/2
* and not vcm: the pair then delivers differential charge only.
xk4p r1n k4p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={k4whole} m={k4whole}
xk4n r1p k4n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={k4whole} m={k4whole}
xk4pf r1n k4p sky130_fd_pr__cap_mim_m3_1 w={k4side} l={k4side} mult=1 m=1
xk4nf r1p k4n sky130_fd_pr__cap_mim_m3_1 w={k4side} l={k4side} mult=1 m=1
ck4p k4p vss {bottom_ff*k4}
ck4n k4n vss {bottom_ff*k4}
xs4p inp k4p ph2_l ph2_l_b vdd vss tgate_lvt
xs4n inn k4n ph2_l ph2_l_b vdd vss tgate_lvt
xs4s k4p k4n ph1_l ph1_l_b vdd vss tgate_lvt

* shared summing plates of K2, K3, K4: A1's bus in phase 1, vcm in phase 2
cr1p r1p vss {top_ff*(k2+k3+k4)}
cr1n r1n vss {top_ff*(k2+k3+k4)}
xr1p r1p s1p ph1_e ph1_e_b vdd vss tgate
xr1n r1n s1n ph1_e ph1_e_b vdd vss tgate
xr1pr r1p vcm ph2_e ph2_e_b vdd vss tgate
xr1nr r1n vcm ph2_e ph2_e_b vdd vss tgate

* K5, from the band-pass output into A2 without delay, crossed (+K5 BP)
xk5p r2p k5p sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={k5} m={k5}
xk5n r2n k5n sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} mult={k5} m={k5}
ck5p k5p vss {bottom_ff*k5}
ck5n k5n vss {bottom_ff*k5}
cr2p r2p vss {top_ff*k5}
cr2n r2n vss {top_ff*k5}
xs5p o1p k5p ph2_l ph2_l_b vdd vss tgate_lvt
xs5n o1n k5n ph2_l ph2_l_b vdd vss tgate_lvt
xs5pr k5p vcm ph1_l ph1_l_b vdd vss tgate_lvt
xs5nr k5n vcm ph1_l ph1_l_b vdd vss tgate_lvt
xr2p r2p s2p ph2_e ph2_e_b vdd vss tgate
xr2n r2n s2n ph2_e ph2_e_b vdd vss tgate
xr2pr r2p vcm ph1_e ph1_e_b vdd vss tgate
xr2nr r2n vcm ph1_e ph1_e_b vdd vss tgate
.ends chan

* Drawn channel tiles (layout/chan.tcl), the LVS reference of each tile. The counts are literal,
* because Netgen does not evaluate expressions, and must match the tile's line in the layout's
* makefile fragment. A frac cap's side is 4.95 um times the square root of the fraction, to 10 nm.
* The plate loads of chan are left out: the extraction gives them.

* Switches and the three switch drivers, alike in every tile
.subckt chan_switches vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n sel ph1 ph2
+ sel_e sel_e_b sel_l sel_l_b r1p r1n r2p r2n k2p k2n k3p k3n k4p k4n k5p k5n
xdsel sel sel_e sel_e_b sel_l sel_l_b vdd vss driver
xdph1 ph1 ph1_e ph1_e_b ph1_l ph1_l_b vdd vss driver
xdph2 ph2 ph2_e ph2_e_b ph2_l ph2_l_b vdd vss driver
xs2p o2p k2p ph1_l ph1_l_b vdd vss tgate_lvt
xs2n o2n k2n ph1_l ph1_l_b vdd vss tgate_lvt
xs2pr k2p vcm ph2_l ph2_l_b vdd vss tgate_lvt
xs2nr k2n vcm ph2_l ph2_l_b vdd vss tgate_lvt
xs3p o1p k3p ph2_l ph2_l_b vdd vss tgate_lvt
xs3n o1n k3n ph2_l ph2_l_b vdd vss tgate_lvt
xs3pr k3p vcm ph1_l ph1_l_b vdd vss tgate_lvt
xs3nr k3n vcm ph1_l ph1_l_b vdd vss tgate_lvt
xs4p inp k4p ph2_l ph2_l_b vdd vss tgate_lvt
xs4n inn k4n ph2_l ph2_l_b vdd vss tgate_lvt
xs4s k4p k4n ph1_l ph1_l_b vdd vss tgate_lvt
xr1p r1p s1p ph1_e ph1_e_b vdd vss tgate
xr1n r1n s1n ph1_e ph1_e_b vdd vss tgate
xr1pr r1p vcm ph2_e ph2_e_b vdd vss tgate
xr1nr r1n vcm ph2_e ph2_e_b vdd vss tgate
xs5p o1p k5p ph2_l ph2_l_b vdd vss tgate_lvt
xs5n o1n k5n ph2_l ph2_l_b vdd vss tgate_lvt
xs5pr k5p vcm ph1_l ph1_l_b vdd vss tgate_lvt
xs5nr k5n vcm ph1_l ph1_l_b vdd vss tgate_lvt
xr2p r2p s2p ph2_e ph2_e_b vdd vss tgate
xr2n r2n s2n ph2_e ph2_e_b vdd vss tgate
xr2pr r2p vcm ph1_e ph1_e_b vdd vss tgate
xr2nr r2n vcm ph1_e ph1_e_b vdd vss tgate
.ends chan_switches

* Channel 1, every capacitor scaled by 9/7 for dynamic range; K3 1.63, K4 1.79
.subckt chan1 vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n
+ a1sn a1op a1sp a1on a2sn a2op a2sp a2on sel ph1 ph2 sel_e sel_e_b sel_l sel_l_b
xcint1a a1sn a1op sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=368
xcint1b a1sp a1on sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=368
xcint2a a2sn a2op sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=366
xcint2b a2sp a2on sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=366
xk2p r1n k2p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=9
xk2n r1p k2n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=9
xk3p r1p k3p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=1
xk3n r1n k3n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=1
xk3pf r1p k3p sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91 m=1
xk3nf r1n k3n sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91 m=1
xk4p r1n k4p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=1
xk4n r1p k4n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=1
xk4pf r1n k4p sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 m=1
xk4nf r1p k4n sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 m=1
xk5p r2p k5p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=9
xk5n r2n k5n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=9
xsw vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n sel ph1 ph2 sel_e sel_e_b sel_l sel_l_b
+ r1p r1n r2p r2n k2p k2n k3p k3n k4p k4n k5p k5n chan_switches
.ends chan1

* Channel 2; K3 2.63, K4 2.794
.subckt chan2 vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n
+ a1sn a1op a1sp a1on a2sn a2op a2sp a2on sel ph1 ph2 sel_e sel_e_b sel_l sel_l_b
xcint1a a1sn a1op sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=286
xcint1b a1sp a1on sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=286
xcint2a a2sn a2op sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=286
xcint2b a2sp a2on sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=286
xk2p r1n k2p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=14
xk2n r1p k2n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=14
xk3p r1p k3p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=2
xk3n r1n k3n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=2
xk3pf r1p k3p sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 m=1
xk3nf r1n k3n sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 m=1
xk4p r1n k4p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=2
xk4n r1p k4n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=2
xk4pf r1n k4p sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41 m=1
xk4nf r1p k4n sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41 m=1
xk5p r2p k5p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=14
xk5n r2n k5n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=14
xsw vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n sel ph1 ph2 sel_e sel_e_b sel_l sel_l_b
+ r1p r1n r2p r2n k2p k2n k3p k3n k4p k4n k5p k5n chan_switches
.ends chan2

* Channel 3; K3 5.42, K4 5.59
.subckt chan3 vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n
+ a1sn a1op a1sp a1on a2sn a2op a2sp a2on sel ph1 ph2 sel_e sel_e_b sel_l sel_l_b
xcint1a a1sn a1op sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=287
xcint1b a1sp a1on sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=287
xcint2a a2sn a2op sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=287
xcint2b a2sp a2on sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=287
xk2p r1n k2p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=28
xk2n r1p k2n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=28
xk3p r1p k3p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=5
xk3n r1n k3n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=5
xk3pf r1p k3p sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17 m=1
xk3nf r1n k3n sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17 m=1
xk4p r1n k4p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=5
xk4n r1p k4n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=5
xk4pf r1n k4p sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=1
xk4nf r1p k4n sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=1
xk5p r2p k5p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=28
xk5n r2n k5n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=28
xsw vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n sel ph1 ph2 sel_e sel_e_b sel_l sel_l_b
+ r1p r1n r2p r2n k2p k2n k3p k3n k4p k4n k5p k5n chan_switches
.ends chan3

* Channel 4; K3 10.72, K4 10.9
.subckt chan4 vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n
+ a1sn a1op a1sp a1on a2sn a2op a2sp a2on sel ph1 ph2 sel_e sel_e_b sel_l sel_l_b
xcint1a a1sn a1op sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=283
xcint1b a1sp a1on sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=283
xcint2a a2sn a2op sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=283
xcint2b a2sp a2on sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=283
xk2p r1n k2p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=55
xk2n r1p k2n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=55
xk3p r1p k3p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=10
xk3n r1n k3n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=10
xk3pf r1p k3p sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=1
xk3nf r1n k3n sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=1
xk4p r1n k4p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=10
xk4n r1p k4n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=10
xk4pf r1n k4p sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 m=1
xk4nf r1p k4n sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 m=1
xk5p r2p k5p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=55
xk5n r2n k5n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=55
xsw vdd vss vcm inp inn s1p s1n o1p o1n s2p s2n o2p o2n sel ph1 ph2 sel_e sel_e_b sel_l sel_l_b
+ r1p r1n r2p r2n k2p k2n k3p k3n k4p k4n k5p k5n chan_switches
.ends chan4
