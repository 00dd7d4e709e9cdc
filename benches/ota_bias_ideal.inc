* biquad OTA loop supply and bias from sources, for the OTA alone

* supply from 0 V
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})

* bias sources that, like the bias mirror, cannot lift ib above vdd
Bib1 vdd ib1 I={ibias}*(1+tanh((v(vdd)-v(ib1)-0.15)/0.03))/2
Bib2 vdd ib2 I={ibias}*(1+tanh((v(vdd)-v(ib2)-0.15)/0.03))/2

* references at the bias cell's levels, VCM_OUT at half the supply and VCM_IN at 0.55 V
Bcmo vcm_src 0 V=v(vdd)/2
Rcmo vcm_src vcm 1k
Ccmo vcm 0 5p
Bcmi vcmi_src 0 V=min(v(vdd), 0.55)
Rcmi vcmi_src vcmi 1k
Ccmi vcmi 0 5p
