* least saturation margin of the TIA output devices and the mixer pair, at the end of the run

* TIA output devices, then the mixer pair and its tails
save @m.xt.xcore.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xt.xcore.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xt.xcore.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xt.xcore.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xt.xcore.xmncp.msky130_fd_pr__nfet_01v8[vds] @m.xt.xcore.xmncp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xt.xcore.xmncn.msky130_fd_pr__nfet_01v8[vds] @m.xt.xcore.xmncn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xt.xcore.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xt.xcore.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xt.xcore.xmfn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xt.xcore.xmfn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xt.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xt.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xt.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xt.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xt.xcore.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xt.xcore.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xt.xcore.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xt.xcore.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xt.xcore.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xt.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xt.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xt.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xt.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xt.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xm.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xm.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xm.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xm.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xm.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xm.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
tran 20n 40u

* margin of each device at the end of the run
let vds = @m.xt.xcore.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xt.xcore.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m0 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xt.xcore.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m1 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xmncp.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xt.xcore.xmncp.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xmncn.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xt.xcore.xmncn.msky130_fd_pr__nfet_01v8[vdsat]
let m3 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xt.xcore.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m4 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xmfn.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xt.xcore.xmfn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m5 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xt.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m6 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xt.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m7 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xmsp.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xt.xcore.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let m8 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xmsn.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xt.xcore.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
let m9 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xmt.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xt.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let m10 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat = @m.xt.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m11 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xt.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat = @m.xt.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m12 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat = @m.xm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m13 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xm.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat = @m.xm.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m14 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xm.xmt1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xm.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let m15 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let vds = @m.xm.xmt2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xm.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
let m16 = abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1])
let worst = m0
if m1 < worst
  let worst = m1
end
if m2 < worst
  let worst = m2
end
if m3 < worst
  let worst = m3
end
if m4 < worst
  let worst = m4
end
if m5 < worst
  let worst = m5
end
if m6 < worst
  let worst = m6
end
if m7 < worst
  let worst = m7
end
if m8 < worst
  let worst = m8
end
if m9 < worst
  let worst = m9
end
if m10 < worst
  let worst = m10
end
if m11 < worst
  let worst = m11
end
if m12 < worst
  let worst = m12
end
if m13 < worst
  let worst = m13
end
if m14 < worst
  let worst = m14
end
if m15 < worst
  let worst = m15
end
if m16 < worst
  let worst = m16
end
let worst_mv = worst*1000
echo "sat_margin_mv = $&worst_mv"
