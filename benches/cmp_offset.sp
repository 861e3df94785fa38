comparator trip offset and its split by device group

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias ncas bias
vhalf half 0 {vdd/2}

* INPUTS
* The input is servoed so that comp sits at vdd/2, which holds the chain at its
* trip point and gives the offset from one operating point.
vcommon common 0 1.05
rtarget common inn 10k
eservo drive common half comp 0.1
rdrive drive inp 1k

xcomparator vdd 0 inp inn comp nbias pbias ncas vdd comparator

* LOAD
cload comp 0 10f
xload comp 0 0 vdd vdd loadout sky130_fd_sc_hd__inv_1

.control
save v(inp) v(inn) v(comp) v(half)

* TRIP OFFSET
* Figures gather in the const plot, because every op opens a plot of its own.
op
let offset_mv = (v(inp) - v(inn))*1e3
set offset0 = "$&offset_mv"

* DEVICE GROUPS
* Each entry is group, device type and instance below xcomparator. A unit stack's units are
* xu1 to xu4 inside it.
set devices = ( tail nfet_01v8 xtaila  tail nfet_01v8 xtailb  tail nfet_01v8 xtailc )
foreach stack xref xplocala xplocalb
  foreach unit xu1 xu2 xu3 xu4
    set devices = ( $devices tail pfet_01v8 {$stack}.{$unit} )
  end
end
foreach stack xtrefn xfeeda xfeedb
  foreach unit xu1 xu2 xu3 xu4
    set devices = ( $devices tail nfet_01v8 {$stack}.{$unit} )
  end
end
set devices = ( $devices pair nfet_01v8_lvt xin1  pair nfet_01v8_lvt xin2 )
foreach side 1 2
  foreach stack a b c d e f g
    foreach unit xu1 xu2 xu3 xu4
      set devices = ( $devices sources pfet_01v8 xsrc{$side}{$stack}.{$unit} )
    end
  end
end
set devices = ( $devices cascodes pfet_01v8 xcas1  cascodes pfet_01v8 xcas2  cascodes pfet_01v8 xpcas )
foreach unit xpcsink1 xpcsink2 xpcsink3 xpcsink4
  set devices = ( $devices cascodes nfet_01v8 $unit )
end
set devices = ( $devices loads nfet_01v8 xndio1  loads nfet_01v8 xndio2 )
foreach unit xs2aa xs2ab xs2ac xs2ba xs2bb xs2bc
  set devices = ( $devices second nfet_01v8 $unit )
end
foreach unit xpdio1 xpown1 xpcross1 xpdio2 xpown2 xpcross2
  set devices = ( $devices second pfet_01v8 $unit )
end
foreach unit xs3aa xs3ab xs3ac xs3ad xs3ba xs3bb xs3bc xs3bd
  set devices = ( $devices third pfet_01v8 $unit )
end
foreach unit xgdio1 xgown1 xgcross1 xgdio2 xgown2 xgcross2
  set devices = ( $devices third nfet_01v8 $unit )
end
set devices = ( $devices gain nfet_01v8 xgtaila  gain nfet_01v8 xgtailb  gain nfet_01v8_lvt xgin1  gain nfet_01v8_lvt xgin2 )
set devices = ( $devices gain pfet_01v8 xgload1  gain pfet_01v8 xgload2  gain pfet_01v8 xinvp  gain nfet_01v8 xinvn )

* SPLIT
* Every threshold is moved by 1 mV in turn. The sensitivity times the kit's
* threshold sigma (its vth0 mismatch slope over the root of the area) gives the
* expected share, and the sensitivity times the drawn threshold gives the share
* in this sample.
setplot const
foreach group pair tail sources cascodes loads second third gain
  let {$group}_var = 0
  let {$group}_drawn = 0
end

set field = 0
foreach item $devices
  if $field eq 0
    set group = $item
  end
  if $field eq 1
    set type = $item
  end
  if $field eq 2
    set device = @m.xcomparator.{$item}.msky130_fd_pr__{$type}
    let w = {$device}[w]*1e6
    let l = {$device}[l]*1e6
    let drawn = {$device}[delvto]
    strcmp lvt $type nfet_01v8_lvt
    strcmp nmos $type nfet_01v8
    if $lvt eq 0
      let sigma = 5.456e-3/sqrt(w*l)
    else
      if $nmos eq 0
        let sigma = 3.356e-3/sqrt(w*l)*(0.008*8/l + 0.992)*(0.035*7/w + 0.965)*(0.001*56/(w*l) + 0.999)
      else
        let sigma = 5.856e-3/sqrt(w*l)
      end
    end
    alter {$device}[delvto] = $&drawn + 1e-3
    op
    let shift = (v(inp) - v(inn))*1e3 - $offset0
    set slope = "$&shift"
    destroy
    setplot const
    alter {$device}[delvto] = $&drawn
    let {$group}_var = {$group}_var + ($slope*sigma*1e3)^2
    let {$group}_drawn = {$group}_drawn + $slope*drawn*1e3
    let sigma_mv = sigma*1e3
    echo device $item slope $slope sigma_mv $&sigma_mv
  end
  let next = ($field + 1) % 3
  set field = "$&next"
end

* GROUP FIGURES
let sigma_total_mv = sqrt(pair_var + tail_var + sources_var + cascodes_var + loads_var + second_var + third_var + gain_var)
let offset_mv = $offset0
print offset_mv sigma_total_mv
foreach group pair tail sources cascodes loads second third gain
  let sigma_{$group}_mv = sqrt({$group}_var)
  let {$group}_mv = {$group}_drawn
  print sigma_{$group}_mv {$group}_mv
end
.endc
.end
