bias vcm noise and the share of its poly resistors

* bias running, OTA inputs as pfet diodes
vdd vdd 0 {vdd}
ven en 0 {vdd}
vn vn 0 0 ac 1
xb vdd 0 en ib1 ib2 vcm pd pd_b bias
xd1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xd2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.control
op
let vcm_v = v(vcm)
print vcm_v

* write the noise at vcm from 10 Hz to 10 MHz with each device's part, for the post script
noise v(vcm) vn dec 10 10 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata bias_noise.txt all
.endc
.end
