* biquad OTA loop bench body, shared by the fast and slow decks

* clocks, frozen in phase 1 for .op and .ac
Vp1 p1s 0 DC {vdd} PULSE(0 {vdd} 5n 0.3n 0.3n {period/2-5.6n} {period})
Vp1b p1bs 0 DC 0 PULSE({vdd} 0 5n 0.3n 0.3n {period/2-5.6n} {period})
Vp2 p2s 0 DC 0 PULSE(0 {vdd} {period/2+5n} 0.3n 0.3n {period/2-10.6n} {period})
Vp2b p2bs 0 DC {vdd} PULSE({vdd} 0 {period/2+5n} 0.3n 0.3n {period/2-10.6n} {period})
Rp1 p1s p1 200
Rp1b p1bs p1b 200
Rp2 p2s p2 200
Rp2b p2bs p2b 200

* first OTA, integrating phase
Vm1 vdd vdd1 0
X1 vdd1 0 inp1 inn1 o1p o1n ib1 vcm p1 p1b p2 p2b bq_ota
* loop probes, series voltage and shunt current
Vt1p n1p o1p DC 0 AC 0
Vt1n n1n o1n DC 0 AC 0
It1p 0 o1p DC 0 AC 0
It1n 0 o1n DC 0 AC 0
Cd1p n1p inn1 1.6p
Cd1n n1n inp1 1.6p
Rd1p n1p inn1 10G
Rd1n n1n inp1 10G
Cin1p inp1 0 2.61p
Cin1n inn1 0 2.61p
* input common mode at vcmi through the DC paths
Rin1p inp1 vdc1 10G
Rin1n inn1 vdc1 10G
Bdc1 vdc1 0 V=2*v(vcmi)-v(vcm)
Cl1p n1p 0 0.15p
Cl1n n1n 0 0.15p

* second OTA, integrating phase
Vm2 vdd vdd2 0
X2 vdd2 0 inp2 inn2 o2p o2n ib2 vcm p1 p1b p2 p2b bq_ota
* loop probes, series voltage and shunt current
Vt2p n2p o2p DC 0 AC 0
Vt2n n2n o2n DC 0 AC 0
It2p 0 o2p DC 0 AC 0
It2n 0 o2n DC 0 AC 0
Cb2p n2p inn2 1.6p
Cb2n n2n inp2 1.6p
Rb2p n2p inn2 10G
Rb2n n2n inp2 10G
Cin2p inp2 0 0.15p
Cin2n inn2 0 0.15p
* input common mode at vcmi through the DC paths
Rin2p inp2 vdc2 10G
Rin2n inn2 vdc2 10G
Bdc2 vdc2 0 V=2*v(vcmi)-v(vcm)
Cl2p n2p 0 3.41p
Cl2n n2n 0 3.41p

* CMFB bank as operated: each output meets a freshly reset bank capacitor twice a period
.param cbank=25f rbank={period/(2*cbank)}
Rbk1p o1p vcm {rbank}
Rbk1n o1n vcm {rbank}
Rbk2p o2p vcm {rbank}
Rbk2n o2n vcm {rbank}

* hold each CMFB node at the level its switched capacitors settle to
* The frozen phase leaves the node floating. 100 Meg is used because the off
* switches leak about as much as 10 G would carry.
Bcf1 cf1 0 V=v(x1.cmfb_ref)+(v(o1p)+v(o1n))/2-v(vcm)
Rcf1 x1.cmfb cf1 100Meg
Ic1 0 x1.cmfb DC 0 AC 0
Bcf2 cf2 0 V=v(x2.cmfb_ref)+(v(o2p)+v(o2n))/2-v(vcm)
Rcf2 x2.cmfb cf2 100Meg
Ic2 0 x2.cmfb DC 0 AC 0

