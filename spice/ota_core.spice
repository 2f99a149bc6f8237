* OTA core

.subckt ota_core vdd vss ibias vcm pd pd_b rst_e rst_e_b rst_l rst_l_b cma_e cma_e_b cma_l cma_l_b
+ cmb_e cmb_e_b cmb_l cmb_l_b
+ sel1_e sel1_e_b sel1_l sel1_l_b sel2_e sel2_e_b sel2_l sel2_l_b sel3_e sel3_e_b sel3_l sel3_l_b sel4_e sel4_e_b sel4_l sel4_l_b
+ sp sn op on
+ c1sn c1op c1sp c1on c2sn c2op c2sp c2on c3sn c3op c3sp c3on c4sn c4op c4sp c4on

* amplifier and common-mode loop
xota vdd vss sp sn op on ibias pd pd_b vc vref vcm ota
xcmfb vdd vss op on vc vcm vref pd pd_b cma_e cma_e_b cma_l cma_l_b cmb_e cmb_e_b cmb_l cmb_l_b cmfb

* output loads, bottom plate to vss
* About 4.6 pF a side holds down the output noise that the K plates sample. More slowed A1's
* recovery from channel 4's K5 in phase 2 at ss_cold, which the model could not follow within 1%.
xclp op vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 mult=4 m=4
xcln on vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 mult=4 m=4

* reset to unity feedback; rst_e is not needed with two switches
xrstp op sn rst_l rst_l_b vdd vss tgate
xrstn on sp rst_l rst_l_b vdd vss tgate

* channel 1 select
xs1sn sn c1sn sel1_e sel1_e_b vdd vss tgate
xs1sp sp c1sp sel1_e sel1_e_b vdd vss tgate
xs1op op c1op sel1_l sel1_l_b vdd vss tgate_lvt
xs1on on c1on sel1_l sel1_l_b vdd vss tgate_lvt

* channel 2 select
xs2sn sn c2sn sel2_e sel2_e_b vdd vss tgate
xs2sp sp c2sp sel2_e sel2_e_b vdd vss tgate
xs2op op c2op sel2_l sel2_l_b vdd vss tgate_lvt
xs2on on c2on sel2_l sel2_l_b vdd vss tgate_lvt

* channel 3 select
xs3sn sn c3sn sel3_e sel3_e_b vdd vss tgate
xs3sp sp c3sp sel3_e sel3_e_b vdd vss tgate
xs3op op c3op sel3_l sel3_l_b vdd vss tgate_lvt
xs3on on c3on sel3_l sel3_l_b vdd vss tgate_lvt

* channel 4 select
xs4sn sn c4sn sel4_e sel4_e_b vdd vss tgate
xs4sp sp c4sp sel4_e sel4_e_b vdd vss tgate
xs4op op c4op sel4_l sel4_l_b vdd vss tgate_lvt
xs4on on c4on sel4_l sel4_l_b vdd vss tgate_lvt
.ends
