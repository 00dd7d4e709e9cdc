* TIA loop supply and bias from sources, for the TIA alone

* supply from 0 V
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* bias currents that, like the bias mirror, cannot lift ib above vdd
Bib vdd ibs I={ibias}*(1+tanh((v(vdd)-v(ibs)-0.15)/0.03))/2
Bibl vdd ibsl I={ibias}*(1+tanh((v(vdd)-v(ibsl)-0.15)/0.03))/2

* VOCM_TIA at the bias cell's level at tt, with its decoupling
Bvocm vocm_src 0 V=min(v(vdd), {vocm_tia})
Rvocm vocm_src vocm 1k
Cvocm vocm 0 5p
Rvocml vocm_src vocml 1k
Cvocml vocml 0 5p
