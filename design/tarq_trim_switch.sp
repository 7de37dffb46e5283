* TARQ trim switch

.subckt tarq_trim_switch vdd vbp bit legs

* join the group drains to vbp while bit is low
XM1 legs bit vbp vdd sg13_hv_pmos w=1u l=1u ng=1 $ thick oxide for low off leakage and no gate tunneling, wide enough to keep the drop of eight legs small at slow_cold
.ends tarq_trim_switch
