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
* Each entry is group, device type, instance.
set devices = ( )
set devices = ( $devices tail nfet_01v8 xtaila  tail nfet_01v8 xtailb  tail nfet_01v8 xtailc  tail pfet_01v8 xref1 )
set devices = ( $devices tail pfet_01v8 xref2  tail pfet_01v8 xref3  tail pfet_01v8 xref4 )
set devices = ( $devices tail nfet_01v8 xtrefn1  tail nfet_01v8 xtrefn2  tail nfet_01v8 xtrefn3  tail nfet_01v8 xtrefn4 )
set devices = ( $devices tail nfet_01v8 xfeeda1  tail nfet_01v8 xfeeda2  tail nfet_01v8 xfeeda3  tail nfet_01v8 xfeeda4 )
set devices = ( $devices tail nfet_01v8 xfeedb1  tail nfet_01v8 xfeedb2  tail nfet_01v8 xfeedb3  tail nfet_01v8 xfeedb4 )
set devices = ( $devices tail pfet_01v8 xplocala1  tail pfet_01v8 xplocala2  tail pfet_01v8 xplocala3  tail pfet_01v8 xplocala4 )
set devices = ( $devices tail pfet_01v8 xplocalb1  tail pfet_01v8 xplocalb2  tail pfet_01v8 xplocalb3  tail pfet_01v8 xplocalb4 )
set devices = ( $devices pair nfet_01v8_lvt xin1  pair nfet_01v8_lvt xin2 )
set devices = ( $devices sources pfet_01v8 xsrc1a1  sources pfet_01v8 xsrc1a2  sources pfet_01v8 xsrc1a3  sources pfet_01v8 xsrc1a4 )
set devices = ( $devices sources pfet_01v8 xsrc1b1  sources pfet_01v8 xsrc1b2  sources pfet_01v8 xsrc1b3  sources pfet_01v8 xsrc1b4 )
set devices = ( $devices sources pfet_01v8 xsrc1c1  sources pfet_01v8 xsrc1c2  sources pfet_01v8 xsrc1c3  sources pfet_01v8 xsrc1c4 )
set devices = ( $devices sources pfet_01v8 xsrc1d1  sources pfet_01v8 xsrc1d2  sources pfet_01v8 xsrc1d3  sources pfet_01v8 xsrc1d4 )
set devices = ( $devices sources pfet_01v8 xsrc1e1  sources pfet_01v8 xsrc1e2  sources pfet_01v8 xsrc1e3  sources pfet_01v8 xsrc1e4 )
set devices = ( $devices sources pfet_01v8 xsrc1f1  sources pfet_01v8 xsrc1f2  sources pfet_01v8 xsrc1f3  sources pfet_01v8 xsrc1f4 )
set devices = ( $devices sources pfet_01v8 xsrc1g1  sources pfet_01v8 xsrc1g2  sources pfet_01v8 xsrc1g3  sources pfet_01v8 xsrc1g4 )
set devices = ( $devices sources pfet_01v8 xsrc2a1  sources pfet_01v8 xsrc2a2  sources pfet_01v8 xsrc2a3  sources pfet_01v8 xsrc2a4 )
set devices = ( $devices sources pfet_01v8 xsrc2b1  sources pfet_01v8 xsrc2b2  sources pfet_01v8 xsrc2b3  sources pfet_01v8 xsrc2b4 )
set devices = ( $devices sources pfet_01v8 xsrc2c1  sources pfet_01v8 xsrc2c2  sources pfet_01v8 xsrc2c3  sources pfet_01v8 xsrc2c4 )
set devices = ( $devices sources pfet_01v8 xsrc2d1  sources pfet_01v8 xsrc2d2  sources pfet_01v8 xsrc2d3  sources pfet_01v8 xsrc2d4 )
set devices = ( $devices sources pfet_01v8 xsrc2e1  sources pfet_01v8 xsrc2e2  sources pfet_01v8 xsrc2e3  sources pfet_01v8 xsrc2e4 )
set devices = ( $devices sources pfet_01v8 xsrc2f1  sources pfet_01v8 xsrc2f2  sources pfet_01v8 xsrc2f3  sources pfet_01v8 xsrc2f4 )
set devices = ( $devices sources pfet_01v8 xsrc2g1  sources pfet_01v8 xsrc2g2  sources pfet_01v8 xsrc2g3  sources pfet_01v8 xsrc2g4 )
set devices = ( $devices cascodes pfet_01v8 xcas1  cascodes pfet_01v8 xcas2  cascodes pfet_01v8 xpcas  cascodes nfet_01v8 xpcsink1 )
set devices = ( $devices cascodes nfet_01v8 xpcsink2  cascodes nfet_01v8 xpcsink3  cascodes nfet_01v8 xpcsink4 )
set devices = ( $devices loads nfet_01v8 xndio1  loads nfet_01v8 xndio2 )
set devices = ( $devices second nfet_01v8 xs2aa  second nfet_01v8 xs2ab  second nfet_01v8 xs2ac  second nfet_01v8 xs2ba )
set devices = ( $devices second nfet_01v8 xs2bb  second nfet_01v8 xs2bc  second pfet_01v8 xpdio1  second pfet_01v8 xpown1 )
set devices = ( $devices second pfet_01v8 xpcross1  second pfet_01v8 xpdio2  second pfet_01v8 xpown2  second pfet_01v8 xpcross2 )
set devices = ( $devices third pfet_01v8 xs3aa  third pfet_01v8 xs3ab  third pfet_01v8 xs3ac  third pfet_01v8 xs3ad )
set devices = ( $devices third pfet_01v8 xs3ba  third pfet_01v8 xs3bb  third pfet_01v8 xs3bc  third pfet_01v8 xs3bd )
set devices = ( $devices third nfet_01v8 xgdio1  third nfet_01v8 xgown1  third nfet_01v8 xgcross1  third nfet_01v8 xgdio2 )
set devices = ( $devices third nfet_01v8 xgown2  third nfet_01v8 xgcross2 )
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
