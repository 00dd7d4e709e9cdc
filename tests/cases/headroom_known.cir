* devices of the TIA and mixer at known margins, with level-1 stand-ins for the kit's models
* Every device sits 100 mV into saturation but those that the parameters set. A stand-in
* with its gate at 1.0 V has a V_DSAT of 0.6 V, and one with its gate at 0 V carries no current.
.param margin_a=0.1 margin_b=0.1 quad_a=0.1 quad_b=0.1 m4_on=1 m4_margin=0.1 ref_end=0
Vhi hi 0 1.8
Vgn gn 0 1.0
Vgp gp 0 0.8

* reference, high after 5 us and low from 40.1 us, and the LO that follows it
Vref ref 0 PWL(0 0 5u 1.8 40u 1.8 40.1u {ref_end})
Vlo lo 0 PWL(0 0 5u 1.0 40u 1.0 40.1u {ref_end/1.8})
Vlob lob 0 PWL(0 0 40u 0 40.1u {1-ref_end/1.8})

.model nstand nmos level=1 vto=0.4 kp=100u gamma=0 lambda=0
.model pstand pmos level=1 vto=-0.4 kp=50u gamma=0 lambda=0
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
Msky130_fd_pr__nfet_01v8 d g s b nstand w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
Msky130_fd_pr__nfet_01v8_lvt d g s b nstand w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1
Msky130_fd_pr__pfet_01v8_lvt d g s b pstand w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__pfet_01v8_lvt

* TIA core, the folding source XMfp set by margin_a
.subckt stand_core hi gn gp
Vxmpcp dxmpcp 0 {1.8-0.6-0.1}
Xmpcp dxmpcp gp hi hi sky130_fd_pr__pfet_01v8_lvt w=10 l=1
Vxmpcn dxmpcn 0 {1.8-0.6-0.1}
Xmpcn dxmpcn gp hi hi sky130_fd_pr__pfet_01v8_lvt w=10 l=1
Vxmncp dxmncp 0 {0.6+0.1}
Xmncp dxmncp gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vxmncn dxmncn 0 {0.6+0.1}
Xmncn dxmncn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vxmfp dxmfp 0 {1.8-0.6-margin_a}
Xmfp dxmfp gp hi hi sky130_fd_pr__pfet_01v8_lvt w=10 l=1
Vxmfn dxmfn 0 {1.8-0.6-0.1}
Xmfn dxmfn gp hi hi sky130_fd_pr__pfet_01v8_lvt w=10 l=1
Vxmcp dxmcp 0 {1.8-0.6-0.1}
Xmcp dxmcp gp hi hi sky130_fd_pr__pfet_01v8_lvt w=10 l=1
Vxmcn dxmcn 0 {1.8-0.6-0.1}
Xmcn dxmcn gp hi hi sky130_fd_pr__pfet_01v8_lvt w=10 l=1
Vxmsp dxmsp 0 {0.6+0.1}
Xmsp dxmsp gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vxmsn dxmsn 0 {0.6+0.1}
Xmsn dxmsn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vxmt dxmt 0 {0.6+0.1}
Xmt dxmt gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vxm1 dxm1 0 {0.6+0.1}
Xm1 dxm1 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1
Vxm2 dxm2 0 {0.6+0.1}
Xm2 dxm2 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1
.ends stand_core
.subckt stand_tia hi gn gp
Xcore hi gn gp stand_core
.ends stand_tia

* mixer, the tail XMt1 set by margin_b
* XM3 conducts with ref high at quad_a, XM5 with ref low at quad_b. With m4_on = 0, XM4 is
* off at 20 mV, which must not count. Each quad drain drops to 20 mV while its gate is low.
.subckt stand_mixer hi gn gp lo lob
Vxm1 dxm1 0 {0.6+0.1}
Xm1 dxm1 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1
Vxm2 dxm2 0 {0.6+0.1}
Xm2 dxm2 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1
Vxmt1 dxmt1 0 {0.6+margin_b}
Xmt1 dxmt1 gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vxmt2 dxmt2 0 {0.6+0.1}
Xmt2 dxmt2 gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vxm3 dxm3 0 PWL(0 {0.6+quad_a} 40u {0.6+quad_a} 40.1u 0.02)
Xm3 dxm3 lo 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vxm4 dxm4 0 PWL(0 {m4_on*(0.6+m4_margin)+(1-m4_on)*0.02} 40u {m4_on*(0.6+m4_margin)+(1-m4_on)*0.02} 40.1u 0.02)
Egm4 gm4 0 lo 0 {m4_on}
Xm4 dxm4 gm4 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vxm5 dxm5 0 PWL(0 0.02 40u 0.02 40.1u {0.6+quad_b})
Xm5 dxm5 lob 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vxm6 dxm6 0 PWL(0 0.02 40u 0.02 40.1u {0.6+0.1})
Xm6 dxm6 lob 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
.ends stand_mixer
Xt hi gn gp stand_tia
Xm hi gn gp lo lob stand_mixer
