holds_show: saturation margins of kit devices for the device-listing reader
* MODELS is replaced by the kit's model folder before the run
.lib MODELS/cornerMOSlv.lib mos_tt

* an nmos with 0.6 V across it drawn both ways round, one with 20 mV across it, and a pmos
.subckt quad d g s t gp dp vdd
xnormal d g s s sg13_lv_nmos w=2u l=1u ng=1
xswapped s g d s sg13_lv_nmos w=2u l=1u ng=1
xtriode t g s s sg13_lv_nmos w=2u l=1u ng=1
xpmos dp gp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
.ends

vdd vdd 0 1.2
vd d 0 0.6
vg g 0 0.5
vt t 0 0.02
vgp gp 0 0.7
vdp dp 0 0.6
xinst d g 0 t gp dp vdd quad

.control
op
show n : vds vdss vsat > show.txt
.endc
.end
