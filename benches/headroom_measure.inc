* least saturation margin at the 10 uA peak, with ref high and then low

* TIA output devices, the mixer pair and its tails
set steady = ( m.xt.xcore.xmpcp.msky130_fd_pr__pfet_01v8_lvt m.xt.xcore.xmpcn.msky130_fd_pr__pfet_01v8_lvt )
set steady = ( $steady m.xt.xcore.xmncp.msky130_fd_pr__nfet_01v8 m.xt.xcore.xmncn.msky130_fd_pr__nfet_01v8 )
set steady = ( $steady m.xt.xcore.xmfp.msky130_fd_pr__pfet_01v8_lvt m.xt.xcore.xmfn.msky130_fd_pr__pfet_01v8_lvt )
set steady = ( $steady m.xt.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt m.xt.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt )
set steady = ( $steady m.xt.xcore.xmsp.msky130_fd_pr__nfet_01v8 m.xt.xcore.xmsn.msky130_fd_pr__nfet_01v8 )
set steady = ( $steady m.xt.xcore.xmt.msky130_fd_pr__nfet_01v8 )
set steady = ( $steady m.xt.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt m.xt.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt )
set steady = ( $steady m.xm.xm1.msky130_fd_pr__nfet_01v8_lvt m.xm.xm2.msky130_fd_pr__nfet_01v8_lvt )
set steady = ( $steady m.xm.xmt1.msky130_fd_pr__nfet_01v8 m.xm.xmt2.msky130_fd_pr__nfet_01v8 )

* quad devices whose gate is high, for each ref level
set quad_high = ( m.xm.xm3.msky130_fd_pr__nfet_01v8 m.xm.xm4.msky130_fd_pr__nfet_01v8 )
set quad_low = ( m.xm.xm5.msky130_fd_pr__nfet_01v8 m.xm.xm6.msky130_fd_pr__nfet_01v8 )

save v(ref)
foreach dev $steady $quad_high $quad_low
  save @{$dev}[vds] @{$dev}[vdsat] @{$dev}[id]
end
tran 20n 65u

* Sample at the last point with ref fully high and at the end with ref low
* A quad device that carries under 0.1 uA (1% of I_T) is left out, because its V_DSAT means nothing there.
let ref_top = vecmax(v(ref))
let ref_high = v(ref) ge 0.99*ref_top
let sample_high = vecmax(ref_high*vector(length(ref_high)))
let sample_low = length(ref_high) - 1
let ref_end = v(ref)[sample_low]
set failed = 0
if ref_top < 0.5
  echo "headroom: ref never rises"
  set failed = 1
end
if ref_end > 0.01*ref_top
  echo "headroom: ref is not low at the end"
  set failed = 1
end

* count the devices judged at every sample
let steady_count = 0
foreach dev $steady
  let steady_count = steady_count + 1
end

* margin of every judged device at both samples
let worst = 1e3
set worst_device = none
set worst_ref = none
foreach ref_level 1 0
  if $ref_level = 1
    set level = high
    let sample = sample_high
    set quad = ( $quad_high )
  else
    set level = low
    let sample = sample_low
    set quad = ( $quad_low )
  end
  let position = 0
  set conducting = 0
  foreach dev $steady $quad
    let vds = 0
    let vdsat = 0
    let id = 0
    let vds = @{$dev}[vds]
    let vdsat = @{$dev}[vdsat]
    let id = @{$dev}[id]
    if length(vds) < 2 or length(vdsat) < 2 or length(id) < 2
      echo "headroom: no vds, vdsat or id for $dev"
      set failed = 1
    else
      let margin = abs(vds[sample]) - abs(vdsat[sample])
      let current = abs(id[sample])
      let margin_mv = margin*1000
      let current_ua = current*1e6
      set judged = 1
      if position >= steady_count
        if current < 1e-7
          set judged = 0
        else
          set conducting = 1
        end
      end
      if $judged = 1
        echo "margin with ref $level: $&margin_mv mV at $&current_ua uA, $dev"
        if margin < worst
          let worst = margin
          set worst_device = $dev
          set worst_ref = $level
        end
      else
        echo "left out with ref $level: $&current_ua uA, $dev"
      end
    end
    let position = position + 1
  end
  if $conducting = 0
    echo "headroom: no quad device conducts with ref $level"
    set failed = 1
  end
end

* report the least margin only when every input was there
if $failed = 0
  let worst_mv = worst*1000
  echo "least margin with ref $worst_ref at $worst_device"
  echo "sat_margin_mv = $&worst_mv"
end
