* column testbench body

* supply from 0 V through the package of each rail
Vdd vdd_board 0 PWL(0 0 5u {vdd})
Rpvdd vdd_board vdd_bond 1
Lpvdd vdd_bond vdd 2n
Rpvss vss_bond 0 1
Lpvss vss vss_bond 2n

* photodiodes and dummies on the die, victims 1, 3 and 4 on from t1, aggressor 2 on from t2 to t3
Cpd1 pd1 vss 2p
Cpd2 pd2 vss 2p
Cpd3 pd3 vss 2p
Cpd4 pd4 vss 2p
Cpdd1 pdd1 vss 2p
Cpdd2 pdd2 vss 2p
Cpdd3 pdd3 vss 2p
Cpdd4 pdd4 vss 2p
Bvic vic 0 V = time < t1 ? 0 : vic*(1 + sin(2*pi*fc*time))
Bagg agg 0 V = time < t2 || time >= t3 ? 0 : agg*(1 + sin(2*pi*fc*time))
Bpd1 pd1 vss I = v(vic)
Bpd2 pd2 vss I = v(agg)
Bpd3 pd3 vss I = v(vic)
Bpd4 pd4 vss I = v(vic)

* reference, clock and range pin through real source impedance
Vref refs 0 PULSE(0 {vdd} 0 1n 1n {0.5/fc-1n} {1/fc})
Rref refs ref 1k
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk clks clk 1k
Vspd spds 0 PWL(0 0 5u {speed*vdd})
Rspd spds speed 10k

Xdut vdd vss speed ref clk pd1 pd2 pd3 pd4 pdd1 pdd2 pdd3 pdd4 outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 column
Cop1 outp1 0 1p
Con1 outn1 0 1p
Cop2 outp2 0 1p
Con2 outn2 0 1p
Cop3 outp3 0 1p
Con3 outn3 0 1p
Cop4 outp4 0 1p
Con4 outn4 0 1p

* timing and amplitudes carried into .control
Vt1 nt1 0 {t1}
Vt2 nt2 0 {t2}
Vt3 nt3 0 {t3}
Vt4 nt4 0 {t4}
Vtav ntav 0 {tavg}
Vfc nfc 0 {fc}
Vvic nvic 0 {vic}
Vagg nagg 0 {agg}
