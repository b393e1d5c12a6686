shadrv_hv ratings_stage: largest device voltages of the output path over a burst, its end and pd
* ============================================================================
* ratings_stage_hv.sp          output-path device voltages of the whole stage
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop_hv.spice

* supplies
Vhigh   vddh 0 {vddh}
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* A burst of eight rising edges ends on the brake. A second burst is cut by
* pd a quarter period into its eighth cycle, where the motional current
* peaks, and the record runs on until the hold has taken vfl to vddh.
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl}
+                   {10.75 * period} {vddl} {10.75 * period + 2n} 0
+                   {20.75 * period} 0 {20.75 * period + 2n} {vddl}
+                   {28.75 * period} {vddl} {28.75 * period + 2n} 0)
Vpd   pd_in   0 pwl(0 0 {29.25 * period} 0 {29.25 * period + 2n} {vddl})
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

.tran 10n {29.25 * period + 150u} 0 {period / 50}

.control
* ----------------------------------------------------------------------------
* Devices of the output path
* ----------------------------------------------------------------------------
* The lists are copied from the block files, hvls and lsrep under each
* predriver_hv. A MOSFET added to one of those blocks must be added here, or
* it goes unchecked.
set leg_n  = ( xmn xmd xms xmb1 xmb2 xmc xmg )
set leg_p  = ( xmp )
set pre_n  = ( xsn1 xsc2 xsk2 xsn3 xpa1 xpa2 xpa3 xpa4 xpi1 xna1 xna2 xna3 xna4 xni1
+              xpb1 xpc1 xpd1 xpe1 xnb1 xnc1 xnd1
+              xup.xmn1 xup.xmn2 xup.xmk1 xup.xmk2 xup.xml1
+              xdn.xmn1 xdn.xmn2 xdn.xmk1 xdn.xmk2 xdn.xml1 )
set pre_p  = ( xsp1 xsp2 xsr2 xsr3 xsp3 xpa5 xpa6 xpa7 xpa8 xpi2 xna5 xna6 xna7 xna8 xni2
+              xpb2 xpc2 xpd2 xpe2 xh xnb2 xnc2 xnd2
+              xup.xmc1 xup.xmc2 xup.xmp1 xup.xmp2 xup.xml2
+              xdn.xmc1 xdn.xmc2 xdn.xmp1 xdn.xmp2 xdn.xml2 )
set reg_n  = ( xmn1 xms1 xmnf xmn2 xms2 xmsf )
set reg_p  = ( xmpd xmpf xmc1 xmc2 xmc3 )
set hold_n = ( xmne xmnb xmvl1 xmvl2 xmvn xmi1n xmr1n xmr2n xmns )
set hold_p = ( xmpe xmpk xmlp1 xmlp2 xmlp3 xmlp4 xmlp5 xmlp6 xmlp7 xmlp8 xmlp9 xmlp10
+              xmlp11 xmlp12 xmlp13 xmlp14 xmlp15 xmlp16 xmvd1 xmvd2 xmvp1 xmvp2
+              xmi1p xmr1p xmr2p xmph xmpv xdu1 xdu2 xdu3 xdu4 xdl1 xdl2 xdl3 xdl4 xdl5 )

* each entry names the model instance inside the kit's device subcircuit
set nmodel = msky130_fd_pr__nfet_g5v0d10v5
set pmodel = msky130_fd_pr__pfet_g5v0d10v5
set legs = ( )
set drivers = ( )
set regulator = ( )
set hold = ( )
foreach leg xhba xhbb
  foreach dev $leg_n
    set legs = ( $legs xdut.{$leg}.{$dev}.{$nmodel} )
  end
  foreach dev $leg_p
    set legs = ( $legs xdut.{$leg}.{$dev}.{$pmodel} )
  end
end
foreach pre xpda xpdb
  foreach dev $pre_n
    set drivers = ( $drivers xdut.{$pre}.{$dev}.{$nmodel} )
  end
  foreach dev $pre_p
    set drivers = ( $drivers xdut.{$pre}.{$dev}.{$pmodel} )
  end
end
foreach dev $reg_n
  set regulator = ( $regulator xdut.xreg.{$dev}.{$nmodel} )
end
foreach dev $reg_p
  set regulator = ( $regulator xdut.xreg.{$dev}.{$pmodel} )
end
foreach dev $hold_n
  set hold = ( $hold xdut.xhold.{$dev}.{$nmodel} )
end
foreach dev $hold_p
  set hold = ( $hold xdut.xhold.{$dev}.{$pmodel} )
end

foreach dev $legs $drivers $regulator $hold
  save @m.{$dev}[vgs] @m.{$dev}[vds] @m.{$dev}[vbs]
end
save outp outn vddh

run

* ----------------------------------------------------------------------------
* Largest figures
* ----------------------------------------------------------------------------
* The model keeps vgs, vds and vbs in terminal order with the PMOS signs
* turned over, so one rule serves both types: the source is the drain
* wherever vds is negative, and each figure is taken against it.
define vmin(a, b) (a + b - abs(a - b)) / 2
define vmax(a, b) (a + b + abs(a - b)) / 2

* the largest of each group, then of the whole path
let worst_vgs = 0
let worst_vbs = 0
let worst_vds = 0
let group = 0
foreach name legs drivers regulator hold
  let group = group + 1
  if group = 1
    set devices = ( $legs )
  end
  if group = 2
    set devices = ( $drivers )
  end
  if group = 3
    set devices = ( $regulator )
  end
  if group = 4
    set devices = ( $hold )
  end
  let top_gs = 0
  let top_bs = 0
  let top_ds = 0
  foreach dev $devices
    let vds = @m.{$dev}[vds]
    let gs  = abs(@m.{$dev}[vgs] - vmin(vds, 0))
    let bs  = abs(@m.{$dev}[vbs] - vmin(vds, 0))
    let ds  = abs(vds)
    if vecmax(gs) > top_gs
      let top_gs = vecmax(gs)
      let top_gs_us = vecmax((gs ge top_gs) * time) * 1e6
      set gs_dev = $dev
    end
    if vecmax(bs) > top_bs
      let top_bs = vecmax(bs)
      let top_bs_us = vecmax((bs ge top_bs) * time) * 1e6
      set bs_dev = $dev
    end
    if vecmax(ds) > top_ds
      let top_ds = vecmax(ds)
      let top_ds_us = vecmax((ds ge top_ds) * time) * 1e6
      set ds_dev = $dev
    end
  end
  echo "{$name}: gate-source at $gs_dev, body-source at $bs_dev, drain-source at $ds_dev"
  echo "{$name}_vgs = $&top_gs"
  echo "{$name}_vgs_us = $&top_gs_us"
  echo "{$name}_vbs = $&top_bs"
  echo "{$name}_vbs_us = $&top_bs_us"
  echo "{$name}_vds = $&top_ds"
  echo "{$name}_vds_us = $&top_ds_us"
  let worst_vgs = vmax(worst_vgs, top_gs)
  let worst_vbs = vmax(worst_vbs, top_bs)
  let worst_vds = vmax(worst_vds, top_ds)
end
print worst_vgs worst_vbs worst_vds

* outputs against the rails over the same record
let out_low_v   = vecmin(vmin(v(outp), v(outn)))
let out_above_v = vmax(vecmax(vmax(v(outp), v(outn)) - v(vddh)), 0)
print out_low_v out_above_v
.endc
.end
