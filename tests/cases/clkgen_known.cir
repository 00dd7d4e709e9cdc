* known phases at 4 MHz: 6 ns non-overlap from a late phase to the other advanced one, 2 ns advance
.param gap=6n adv=2n
Vdd vdd 0 1.8
Vp1a p1a 0 PULSE(0 1.8 {10n} 0.2n 0.2n {110n} 250n)
Vp1 p1 0 PULSE(0 1.8 {10n+adv} 0.2n 0.2n {110n} 250n)
Vp2a p2a 0 PULSE(0 1.8 {10n+adv+110.2n+gap} 0.2n 0.2n {110n} 250n)
Vp2 p2 0 PULSE(0 1.8 {10n+2*adv+110.2n+gap} 0.2n 0.2n {110n} 250n)
