raw-file reader case
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
Vdd vdd 0 1.2
Vin g 0 dc 0.9 ac 1
XM1 d g vdd vdd sg13_lv_pmos w=3.2u l=10u
XR1 d 0 0 rhigh w=0.5u l=50u
.control
noise v(d) Vin dec 2 100 10k 1
setplot noise1
set filetype=ascii
write noise_small.raw
.endc
.end
