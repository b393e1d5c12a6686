hvhold: vdd-present and power-down hold with the floating-rail regulator
* ============================================================================
* hvhold.sp                    hold states, currents and a vdd ramp
* ============================================================================

.param change=20u

* ----------------------------------------------------------------------------
* Hold, regulator and one pull-up gate
* ----------------------------------------------------------------------------
* Each block takes vddh from its own source, so its current reads apart. The
* gate's hold PMOS stands for the one in each predriver, and 1 nF loads the
* gate well beyond the output PMOS. 10 pF stands for the floating chains'
* stray capacitance from vfl to the substrate.
.subckt hvset en_n_b bleed hvdd rvdd hvddh rvddh gvddh holdp regen vfl gp
Xhold en_n_b bleed holdp regen vfl hvddh hvdd 0 hvhold
Xreg  rvddh vfl rvdd regen 0 flreg
XMG   gp holdp gvddh gvddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cfl   vfl 0 10p
Cgp   gp 0 1n
.ends hvset

* ----------------------------------------------------------------------------
* Normal: vdd present, en_n_b low, bleed low
* ----------------------------------------------------------------------------
Vhh_n hh_n 0 {vddh}
Vhr_n hr_n 0 {vddh}
Vhg_n hg_n 0 {vddh}
Vdd_n vdd_n 0 {vdd}
Vdr_n vdr_n 0 {vdd}
Xn 0 0 vdd_n vdr_n hh_n hr_n hg_n holdp_n regen_n vfl_n gp_n hvset

* ----------------------------------------------------------------------------
* Power-down: en_n_b and bleed rise
* ----------------------------------------------------------------------------
Vhh_p hh_p 0 {vddh}
Vhr_p hr_p 0 {vddh}
Vhg_p hg_p 0 {vddh}
Vdd_p vdd_p 0 {vdd}
Ven_p en_p  0 pwl(0 0 {change} 0 {change+10n} {vdd})
Vbl_p bl_p  0 pwl(0 0 {change} 0 {change+10n} {vddl})
Xp en_p bl_p vdd_p vdd_p hh_p hr_p hg_p holdp_p regen_p vfl_p gp_p hvset

* ----------------------------------------------------------------------------
* vdd absent, bleed high and bleed low
* ----------------------------------------------------------------------------
Vhh_a hh_a 0 {vddh}
Vhr_a hr_a 0 {vddh}
Vhg_a hg_a 0 {vddh}
Vdd_a vdd_a 0 pwl(0 {vdd} {change} {vdd} {change+1u} 0)
Vbl_a bl_a  0 pwl(0 0 {change} 0 {change+10n} {vddl})
Xa 0 bl_a vdd_a vdd_a hh_a hr_a hg_a holdp_a regen_a vfl_a gp_a hvset

Vhh_b hh_b 0 {vddh}
Vhr_b hr_b 0 {vddh}
Vhg_b hg_b 0 {vddh}
Vdd_b vdd_b 0 pwl(0 {vdd} {change} {vdd} {change+1u} 0)
Xb 0 0 vdd_b vdd_b hh_b hr_b hg_b holdp_b regen_b vfl_b gp_b hvset

* ----------------------------------------------------------------------------
* Test-mode step: en_n_b rises with bleed low
* ----------------------------------------------------------------------------
Vhh_t hh_t 0 {vddh}
Vhr_t hr_t 0 {vddh}
Vhg_t hg_t 0 {vddh}
Vdd_t vdd_t 0 {vdd}
Ven_t en_t  0 pwl(0 0 {change} 0 {change+10n} {vdd})
Xt en_t 0 vdd_t vdd_t hh_t hr_t hg_t holdp_t regen_t vfl_t gp_t hvset

* ----------------------------------------------------------------------------
* Ramp: vddh first, then vdd up over 100 us and down again
* ----------------------------------------------------------------------------
Vddh_r vddh_r 0 pwl(0 0 50u {vddh})
Vdd_r  vdd_r  0 pwl(0 0 100u 0 200u {vdd} 250u {vdd} 350u 0)
Xr 0 0 vdd_r vdd_r vddh_r vddh_r vddh_r holdp_r regen_r vfl_r gp_r hvset

.control
save hh_n hh_p hh_b vddh_r vdd_r holdp_r vfl_r gp_r regen_r xr.xhold.divtop
+ holdp_n regen_n vfl_n gp_n i(Vhh_n) i(Vhr_n) i(Vhg_n) i(Vdd_n)
+ holdp_p regen_p vfl_p gp_p i(Vhh_p) i(Vhr_p) i(Vhg_p) i(Vdd_p)
+ holdp_a regen_a vfl_a gp_a i(Vhh_a) i(Vhr_a) i(Vhg_a) i(Vdd_a)
+ holdp_b regen_b vfl_b gp_b i(Vhh_b) i(Vhr_b) i(Vhg_b) i(Vdd_b)
+ holdp_t regen_t vfl_t gp_t i(Vhh_t) i(Vhr_t) i(Vhg_t) i(Vdd_t)
tran 20n 450u

let vh = v(hh_n)[0]

* each state, settled
foreach s n p a b t
  meas tran ihold_$s avg i(Vhh_$s) from=400u to=450u
  meas tran ireg_$s  avg i(Vhr_$s) from=400u to=450u
  meas tran igate_$s avg i(Vhg_$s) from=400u to=450u
  meas tran ivdd_$s  avg i(Vdd_$s) from=400u to=450u
  meas tran hp_$s    avg v(holdp_$s) from=400u to=450u
  meas tran rg_$s    avg v(regen_$s) from=400u to=450u
  meas tran fl_$s    avg v(vfl_$s) from=400u to=450u
  meas tran gt_$s    avg v(gp_$s) from=400u to=450u
  meas tran hmin_$s  min v(holdp_$s)
end

let hvhold_normal_ivddh_ua = -ihold_n * 1e6
let hvhold_pd_ivddh_ua     = -ihold_p * 1e6
let hvhold_off_hi_ivddh_ua = -ihold_a * 1e6
let hvhold_off_lo_ivddh_ua = -ihold_b * 1e6
let hvhold_test_ivddh_ua   = -ihold_t * 1e6

let hvhold_pd_itotal_ua     = -(ihold_p + ireg_p + igate_p) * 1e6
let hvhold_off_hi_itotal_ua = -(ihold_a + ireg_a + igate_a) * 1e6
let hvhold_off_lo_itotal_ua = -(ihold_b + ireg_b + igate_b) * 1e6
let hvhold_pd_ivdd_ua       = -ivdd_p * 1e6
let hvhold_normal_ivdd_ua   = -ivdd_n * 1e6

let hvhold_normal_holdp_v = hp_n - vh
let hvhold_pd_holdp_v     = hp_p - vh
let hvhold_off_hi_holdp_v = hp_a - vh
let hvhold_off_lo_holdp_v = hp_b - vh
let hvhold_test_holdp_v   = hp_t - vh

let hvhold_normal_regen_v = rg_n
let hvhold_pd_regen_v     = rg_p
let hvhold_test_regen_v   = rg_t

let hvhold_normal_rail_v = vh - fl_n
let hvhold_pd_rail_v     = vh - fl_p
let hvhold_off_hi_rail_v = vh - fl_a
let hvhold_off_lo_rail_v = vh - fl_b
let hvhold_test_rail_v   = vh - fl_t

let hvhold_pd_gp_v     = gt_p - vh
let hvhold_off_hi_gp_v = gt_a - vh
let hvhold_off_lo_gp_v = gt_b - vh

let hvhold_holdp_min_v = min(min(min(hmin_n, hmin_p), min(hmin_a, hmin_b)), hmin_t) - vh

* hold entry after pd and after vdd is lost
let drop_p = v(hh_p) - v(holdp_p)
let drop_b = v(hh_b) - v(holdp_b)
meas tran pd_on  when drop_p=2.5 rise=1
meas tran off_on when drop_b=2.5 rise=1
let hvhold_pd_entry_us  = (pd_on - 20u) * 1e6
let hvhold_off_entry_us = (off_on - 20u) * 1e6

* ramp: the hold is on while holdp is 2.5 V below vddh. While vddh itself
* ramps, 1 nF to ground needs 0.2 mA, so that stretch is printed apart.
let drop = v(vddh_r) - v(holdp_r)
let held = drop gt 2.5
let gap = (v(vddh_r) - v(gp_r)) * held
let lowest = v(holdp_r) - v(vddh_r)
meas tran hvhold_vddh_ramp_gp_max_v max gap from=0 to=100u
meas tran hvhold_ramp_gp_max_v      max gap from=100u to=450u
meas tran hvhold_ramp_holdp_min_v   min lowest

* vdd at which the hold lets go and takes over again
meas tran release when drop=2.5 fall=1 td=60u
meas tran engage  when drop=2.5 rise=1 td=200u
meas tran hvhold_release_vdd_v find v(vdd_r) at=$&release
meas tran hvhold_engage_vdd_v  find v(vdd_r) at=$&engage

* regen while vdd is still below 2 V
let early = v(regen_r) * (v(vdd_r) lt 2)
meas tran hvhold_ramp_early_regen_v max early from=60u to=450u

* gate-source of the divider's switch
let vgs_ns = v(vfl_r) - v(xr.xhold.divtop)
meas tran hvhold_switch_vgs_max_v max vgs_ns

print hvhold_normal_ivddh_ua hvhold_pd_ivddh_ua hvhold_off_hi_ivddh_ua hvhold_off_lo_ivddh_ua hvhold_test_ivddh_ua
print hvhold_pd_itotal_ua hvhold_off_hi_itotal_ua hvhold_off_lo_itotal_ua hvhold_normal_ivdd_ua hvhold_pd_ivdd_ua
print hvhold_normal_holdp_v hvhold_pd_holdp_v hvhold_off_hi_holdp_v hvhold_off_lo_holdp_v hvhold_test_holdp_v
print hvhold_normal_regen_v hvhold_pd_regen_v hvhold_test_regen_v
print hvhold_normal_rail_v hvhold_pd_rail_v hvhold_off_hi_rail_v hvhold_off_lo_rail_v hvhold_test_rail_v
print hvhold_pd_gp_v hvhold_off_hi_gp_v hvhold_off_lo_gp_v hvhold_holdp_min_v
print hvhold_pd_entry_us hvhold_off_entry_us hvhold_release_vdd_v hvhold_engage_vdd_v hvhold_ramp_early_regen_v
.endc

.end
