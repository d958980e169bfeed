* rx_pad: bond pad with dual ESD diodes
.subckt rx_pad pad vdd vss

* ESD to each rail, two 20 um x 1 um stripes each. The kit's _esd variants are used
* because the plain diodes carry a pico-ohm series resistance that leaks tens of uA of
* numerical current in an operating point.
xesd_n vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=40 perim=84
xesd_p pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=40 perim=84

* pad metal and the strap to the diodes, sized so the pad totals 200 fF at 0.9 V
cw_pad pad vss 98f
.ends rx_pad
