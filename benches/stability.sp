Zebret regulator loop stability
* ------------------------------------------------------------------------------
* stability.sp    Phase margin of both rail loops
* ------------------------------------------------------------------------------

.include rails.inc

.param iload = 0

vdd VDD 0 {vdd}

* ------------------------------------------------------------------------------
* Loop probes and load
* ------------------------------------------------------------------------------
* Each loop is broken between its rail and its sense port by a probe that
* injects a voltage (vinj) or a current (iinj), after Middlebrook.

vinj_f  sense_vsl vsl  dc 0 ac 0
iinj_f  0         vsl  dc 0 ac 0
vinj_h  sense_vm  vm   dc 0 ac 0
iinj_h  0         vm   dc 0 ac 0

iextra vm vsl dc {iload}


* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each loop takes two AC analyses. Earlier results are read through plot
* names kept in variables, because ngspice's plot numbers shift with every
* analysis run before them.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), where Tv = -v(rail)/v(sense) under voltage
* injection and Ti is the ratio of the currents into the rail side and into
* the sense side under current injection.
.control
* Gmin stepping can end at the unstable middle of the written cells, and
* source stepping fails at ss, so the operating point is taken by a transient
* from the written state. No one length of that transient settles every
* corner and load: 16 us fails sf, -40 C and ff with high passives at 20 uA,
* and 32 us fails the latter at bleed current. So the length is chosen by the
* load current, as run at every corner and crossing (stability start record).
* A start that fails leaves its error in the log and counts every cell as
* unresolved.
option gminsteps=0 srcsteps=0
let load_a = @iextra[dc]
if load_a > 0
  optran 1 0 0 400n 32u 0
  let start_us = 32
else
  optran 1 0 0 200n 16u 0
  let start_us = 16
end
op
echo "start_us = $&start_us"
let footer_ota_out_v  = v(xreg.xfooter.gp)
let footer_pass_vds_v = v(vsl)
let header_ota_out_v  = v(xreg.xheader.gp)
let header_pass_vds_v = v(VDD) - v(vm)
let vm_v  = v(vm)
let vsl_v = v(vsl)
echo "footer_ota_out_v = $&footer_ota_out_v"
echo "footer_pass_vds_v = $&footer_pass_vds_v"
echo "header_ota_out_v = $&header_ota_out_v"
echo "header_pass_vds_v = $&header_pass_vds_v"
echo "vm_v = $&vm_v"
echo "vsl_v = $&vsl_v"
.endc

.include ../build/spice/array_unresolved_op.inc

.control

* ------------------------------------------------------------------------------
* Pin load 20 pF
* ------------------------------------------------------------------------------

* loop gain files for the datasheet
set wr_singlescale
set wr_vecnames

* footer loop
alter @vinj_f[acmag] = 1
ac dec 40 1k 1g
let tv_f = -v(vsl)/v(sense_vsl)
set tv_plot = $curplot
alter @vinj_f[acmag] = 0
alter @iinj_f[acmag] = 1
ac dec 40 1k 1g
let isense_f = -i(vinj_f)
let ti_f = (1 - isense_f)/isense_f
let t_f = ({$tv_plot}.tv_f*ti_f - 1)/({$tv_plot}.tv_f + ti_f + 2)
let t_f_db = db(t_f)
let t_f_ph = 180/pi*cph(t_f)
meas ac footer_ugf_20p when t_f_db = 0 fall=1
meas ac footer_phase_20p find t_f_ph at=footer_ugf_20p
let footer_pm_20p = 180 + footer_phase_20p
let past = t_f_ph le -180
let footer_gm_20p = -vecmax(t_f_db - 1000*(1 - past))
if footer_gm_20p gt 500
  let footer_gm_20p = -t_f_db[length(t_f_db) - 1]
end
wrdata footer_loop_20p.txt t_f_db t_f_ph
set footer_20p_plot = $curplot
alter @iinj_f[acmag] = 0

* header loop
alter @vinj_h[acmag] = 1
ac dec 40 1k 1g
let tv_h = -v(vm)/v(sense_vm)
set tv_plot = $curplot
alter @vinj_h[acmag] = 0
alter @iinj_h[acmag] = 1
ac dec 40 1k 1g
let isense_h = -i(vinj_h)
let ti_h = (1 - isense_h)/isense_h
let t_h = ({$tv_plot}.tv_h*ti_h - 1)/({$tv_plot}.tv_h + ti_h + 2)
let t_h_db = db(t_h)
let t_h_ph = 180/pi*cph(t_h)
meas ac header_ugf_20p when t_h_db = 0 fall=1
meas ac header_phase_20p find t_h_ph at=header_ugf_20p
let header_pm_20p = 180 + header_phase_20p
let past = t_h_ph le -180
let header_gm_20p = -vecmax(t_h_db - 1000*(1 - past))
if header_gm_20p gt 500
  let header_gm_20p = -t_h_db[length(t_h_db) - 1]
end
wrdata header_loop_20p.txt t_h_db t_h_ph
set header_20p_plot = $curplot
alter @iinj_h[acmag] = 0

* ------------------------------------------------------------------------------
* Pin load 5 pF
* ------------------------------------------------------------------------------
* The pins see 5 to 20 pF. The lighter load lets the pin resistor's pole move
* up into the header's crossover, so both ends are run and the worse is kept.

alter cvmp = 5p
alter cvslp = 5p

* footer loop
alter @vinj_f[acmag] = 1
ac dec 40 1k 1g
let tv_f = -v(vsl)/v(sense_vsl)
set tv_plot = $curplot
alter @vinj_f[acmag] = 0
alter @iinj_f[acmag] = 1
ac dec 40 1k 1g
let isense_f = -i(vinj_f)
let ti_f = (1 - isense_f)/isense_f
let t_f = ({$tv_plot}.tv_f*ti_f - 1)/({$tv_plot}.tv_f + ti_f + 2)
let t_f_db = db(t_f)
let t_f_ph = 180/pi*cph(t_f)
meas ac footer_ugf_5p when t_f_db = 0 fall=1
meas ac footer_phase_5p find t_f_ph at=footer_ugf_5p
let footer_pm_5p = 180 + footer_phase_5p
let past = t_f_ph le -180
let footer_gm_5p = -vecmax(t_f_db - 1000*(1 - past))
if footer_gm_5p gt 500
  let footer_gm_5p = -t_f_db[length(t_f_db) - 1]
end
wrdata footer_loop_5p.txt t_f_db t_f_ph
set footer_5p_plot = $curplot
alter @iinj_f[acmag] = 0

* header loop
alter @vinj_h[acmag] = 1
ac dec 40 1k 1g
let tv_h = -v(vm)/v(sense_vm)
set tv_plot = $curplot
alter @vinj_h[acmag] = 0
alter @iinj_h[acmag] = 1
ac dec 40 1k 1g
let isense_h = -i(vinj_h)
let ti_h = (1 - isense_h)/isense_h
let t_h = ({$tv_plot}.tv_h*ti_h - 1)/({$tv_plot}.tv_h + ti_h + 2)
let t_h_db = db(t_h)
let t_h_ph = 180/pi*cph(t_h)
meas ac header_ugf_5p when t_h_db = 0 fall=1
meas ac header_phase_5p find t_h_ph at=header_ugf_5p
let header_pm_5p = 180 + header_phase_5p
let past = t_h_ph le -180
let header_gm_5p = -vecmax(t_h_db - 1000*(1 - past))
if header_gm_5p gt 500
  let header_gm_5p = -t_h_db[length(t_h_db) - 1]
end
wrdata header_loop_5p.txt t_h_db t_h_ph

* ------------------------------------------------------------------------------
* Worse of the two pin loads
* ------------------------------------------------------------------------------
* A gain margin with no phase crossing below 1 GHz is the loop's attenuation
* at 1 GHz, which the margin exceeds.

* The figures of the earlier plots are copied into the last one first.
let footer_pm_20p  = {$footer_20p_plot}.footer_pm_20p
let footer_gm_20p  = {$footer_20p_plot}.footer_gm_20p
let footer_ugf_20p = {$footer_20p_plot}.footer_ugf_20p
let footer_pm_5p   = {$footer_5p_plot}.footer_pm_5p
let footer_gm_5p   = {$footer_5p_plot}.footer_gm_5p
let header_pm_20p  = {$header_20p_plot}.header_pm_20p
let header_gm_20p  = {$header_20p_plot}.header_gm_20p
let header_ugf_20p = {$header_20p_plot}.header_ugf_20p
let footer_pm_deg  = (footer_pm_20p + footer_pm_5p - abs(footer_pm_20p - footer_pm_5p))/2
let header_pm_deg  = (header_pm_20p + header_pm_5p - abs(header_pm_20p - header_pm_5p))/2
let footer_gm_db   = (footer_gm_20p + footer_gm_5p - abs(footer_gm_20p - footer_gm_5p))/2
let header_gm_db   = (header_gm_20p + header_gm_5p - abs(header_gm_20p - header_gm_5p))/2
let footer_pm_20p_deg = footer_pm_20p
let footer_pm_5p_deg  = footer_pm_5p
let header_pm_20p_deg = header_pm_20p
let header_pm_5p_deg  = header_pm_5p
let footer_ugf_mhz = footer_ugf_20p/1e6
let header_ugf_mhz = header_ugf_20p/1e6
let header_ugf_5p_mhz = header_ugf_5p/1e6
echo "footer_pm_deg = $&footer_pm_deg"
echo "header_pm_deg = $&header_pm_deg"
echo "footer_gm_db = $&footer_gm_db"
echo "header_gm_db = $&header_gm_db"
echo "footer_pm_20p_deg = $&footer_pm_20p_deg"
echo "footer_pm_5p_deg = $&footer_pm_5p_deg"
echo "header_pm_20p_deg = $&header_pm_20p_deg"
echo "header_pm_5p_deg = $&header_pm_5p_deg"
echo "footer_ugf_mhz = $&footer_ugf_mhz"
echo "header_ugf_mhz = $&header_ugf_mhz"
echo "header_ugf_5p_mhz = $&header_ugf_5p_mhz"
.endc

.end
