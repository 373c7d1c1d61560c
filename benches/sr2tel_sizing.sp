* SR2TEL_X1 delays, delta, charge, setup and hold of D at schematic level, typ and slow corners

.control
set num_threads=1
set separator = _

* kit and work folder
* PDK_ROOT comes from the environment. set lowercases the name before the lookup and finds
* nothing, so every path is built with setcs.
setcs root = "$PDK_ROOT"
strcmp root_compare "$root" ""
if $root_compare = 0
  echo "Error: PDK_ROOT is not set"
  quit 1
end
setcs kit = $root/ihp-sg13g2/libs.tech/ngspice
setcs corner_lib = $kit/models/cornerMOSlv.lib
setcs work = build/sr2tel/sizing
setcs view = $work/SR2TEL_X1.spice
setcs found = $work/found.spice

* The nqs module is left out, as in the TEL_INV sizing testbench.
osdi $kit/osdi/psp103.osdi

* simulation view
* The CDL's M instances are rewritten as X instances for ngspice, and sed writes its own output
* with w because ngspice takes the redirection for itself. A .csparam flag marks the subcircuit
* line, so a renamed cell or a changed port order stops the run.
shell mkdir -p $work
shell rm -f $found
shell sed -n -E -e "s/^M/XM/" -e "w $view" cells/SR2TEL_X1.cdl
shell sed -n -E -e "s/^[.]SUBCKT SR2TEL_X1 D CLK Y Y_N VDD VSS *$/.csparam found_ports = 1/w $found" cells/SR2TEL_X1.cdl
let found_ports = 0
echo "* flags" > $work/flags.spice
echo ".include $found" >> $work/flags.spice
echo "rflags flags 0 1" >> $work/flags.spice
echo ".end" >> $work/flags.spice
source $work/flags.spice
if found_ports = 0
  echo "Error: cells/SR2TEL_X1.cdl holds no SR2TEL_X1 with the ports D CLK Y Y_N VDD VSS"
  quit 1
end
setplot const

* calibration parts
* The calibration pass runs the same sources, searches and measurements as the cell passes on
* ideal parts whose answers are closed forms. Each rail is a capacitor precharged by a switch
* while CLK is low and discharged through 5 kohm while CLK is high and its input or CLKD is
* high, and its output is VDD less the capacitor. The false rail's capacitor is larger, so the
* two values give different delays. CLKD is CLK through a 400 ps line. D_N falls 170 ps after
* D rises and rises 220 ps after D falls, from two lines. A third capacitor discharges only
* for D = 1, and two more are charged each time D rises or falls, so the charges depend on
* the value. The precharge switches have 20 kohm, which keeps the first step of current small
* enough for the integral over 1 ps samples.
* The sources are those of the cell passes, with 50 ps edges. Every switch and step takes its
* input at half of VDD, so the closed forms do not depend on the edges.
let resistance = 5k
let precharge_resistance = 20k
let capacitance_true = 10f
let capacitance_false = 14f
let capacitance_data = 5f
let capacitance_d = 1f
let capacitance_d_n = 2f
let clock_delay = 400p
let d_n_fall_delay = 170p
let d_n_rise_delay = 220p
let calibration_supply = 1.2
set suffix = expected

* A setup or hold passes where the margin, the held value's late rail less its asserted rail,
* is at least this fraction of the nominal delta of that value.
let margin_fraction = 0.8
let short_fraction = 0.3

* searches
* Each search moves the 50% crossing of D against that of CLK, signed positive after CLK, in
* steps of halving size from a bracket whose lower end must fail and whose upper end must pass.
* Setup takes the value D changes to and hold the value D changes from.
set searches = ( setup_rise setup_fall hold_fall hold_rise )
compose search_old values 0 1 1 0
compose search_new values 1 0 0 1
compose search_held values 1 0 1 0
compose search_after values 0 0 1 1
compose search_before values 300p 300p 100p 100p
let search_low = -search_before
compose search_high values 500p 500p 700p 700p
let search_steps = 10
set unit = ps
set margin_unit = margin_ps
set short_unit = short_ps
set short_margin_unit = short_margin_ps

set passes = ( calibration typ slow )
set processes = ( none tt ss )
set temps = ( 25 25 125 )
compose supplies values 1.2 1.2 1.08
let edge = 50p

* The ideal parts switch in steps and need a 1 ps step limit. On the cell a 5 ps limit gave the
* same setups and holds as 1 ps, delays within 0.1 ps and charges within 0.03 fC, in a quarter
* of the time. Margins next to a setup edge moved by up to 3 ps.
compose step_limits values 1p 5p 5p

let index = 0
foreach pass $passes
  let index = index + 1
  set process = $processes[$&index]
  set temperature = $temps[$&index]
  let supply = supplies[index - 1]
  let step_limit = step_limits[index - 1]
  let vmid = supply / 2
  strcmp calibrating "$pass" "calibration"
  setcs netlist = $work/sr2tel_sizing_$pass

  echo "* sr2tel sizing $pass" > $netlist
  if $calibrating = 0
    echo "vdd vdd 0 $&supply" >> $netlist
    echo "tline_clock clk 0 clkd 0 z0=50 td=$&clock_delay" >> $netlist
    echo "rline_clock clkd 0 50" >> $netlist
    echo "tline_rise d 0 d_rise 0 z0=50 td=$&d_n_fall_delay" >> $netlist
    echo "rline_rise d_rise 0 50" >> $netlist
    echo "tline_fall d 0 d_fall 0 z0=50 td=$&d_n_rise_delay" >> $netlist
    echo "rline_fall d_fall 0 50" >> $netlist
    echo "bd_n d_n 0 v = $&supply - max(v(d_rise), v(d_fall))" >> $netlist
    echo "bcontrol_true control_true 0 v = u(v(clk) - $&vmid) * u(max(v(d), v(clkd)) - $&vmid)" >> $netlist
    echo "bcontrol_false control_false 0 v = u(v(clk) - $&vmid) * u(max(v(d_n), v(clkd)) - $&vmid)" >> $netlist
    echo "bcontrol_data control_data 0 v = u(v(clk) - $&vmid) * u(v(d) - $&vmid)" >> $netlist
    echo "sprecharge_true vdd dyn 0 clk low_switch" >> $netlist
    echo "sprecharge_false vdd dyn_n 0 clk low_switch" >> $netlist
    echo "sprecharge_data vdd dyn_data 0 clk low_switch" >> $netlist
    echo "sevaluate_true dyn 0 control_true 0 evaluate_switch" >> $netlist
    echo "sevaluate_false dyn_n 0 control_false 0 evaluate_switch" >> $netlist
    echo "sevaluate_data dyn_data 0 control_data 0 evaluate_switch" >> $netlist
    echo "cdyn dyn 0 $&capacitance_true" >> $netlist
    echo "cdyn_n dyn_n 0 $&capacitance_false" >> $netlist
    echo "cdyn_data dyn_data 0 $&capacitance_data" >> $netlist
    echo "scharge_d vdd store_d d 0 high_switch" >> $netlist
    echo "sclear_d store_d 0 0 d low_switch" >> $netlist
    echo "cstore_d store_d 0 $&capacitance_d" >> $netlist
    echo "scharge_d_n vdd store_d_n 0 d low_switch" >> $netlist
    echo "sclear_d_n store_d_n 0 d 0 high_switch" >> $netlist
    echo "cstore_d_n store_d_n 0 $&capacitance_d_n" >> $netlist
    echo "by y 0 v = $&supply - v(dyn)" >> $netlist
    echo "by_n y_n 0 v = $&supply - v(dyn_n)" >> $netlist
    echo ".model low_switch sw vt=-$&vmid ron=$&precharge_resistance roff=1e12" >> $netlist
    echo ".model high_switch sw vt=$&vmid ron=$&precharge_resistance roff=1e12" >> $netlist
    echo ".model evaluate_switch sw vt=0.5 ron=$&resistance roff=1e12" >> $netlist
  else
    echo ".lib $corner_lib mos_$process" >> $netlist
    echo ".include $view" >> $netlist
    echo ".temp $temperature" >> $netlist
    echo "vdd vdd 0 $&supply" >> $netlist
    echo "xcell d clk y y_n vdd 0 SR2TEL_X1" >> $netlist
    echo "cy y 0 5f" >> $netlist
    echo "cy_n y_n 0 5f" >> $netlist
  end

* sources
* CLK rises at 2, 6, 10, 14 and 18 ns and falls 2 ns after each rise. D is 1, crosses to 0 at
* 9 ns and back to 1 at 17 ns, so cycle 3 carries 0 and cycle 5 carries 1 with D settled.
* Each charge window runs from one CLK rise to the next and holds an evaluation and the
* precharge after it: cycle 3 and 5 with D steady, cycle 2 and 4 with D changing at its end.
  let rise_top = 2n + edge
  let fall_top = 4n + edge
  let clock_middle = 2n + edge / 2
  let d_first = 9n - edge / 2
  let d_first_top = 9n + edge / 2
  let d_second = 17n - edge / 2
  let d_second_top = 17n + edge / 2
  echo "vclk clk 0 pwl(0 0 2n 0 $&rise_top $&supply 4n $&supply $&fall_top 0 6n 0) r=2n" >> $netlist
  echo "vd d 0 pwl(0 $&supply $&d_first $&supply $&d_first_top 0 $&d_second 0 $&d_second_top $&supply)" >> $netlist
  echo ".end" >> $netlist
  source $netlist
  setplot const

* nominal cycles
  tran 1p 22.1n 0 $&step_limit
  setcs run_plot = $curplot
  set timings = ( asserted_value1 late_value1 asserted_value0 late_value0 )
  set integrals = ( integral_value1 integral_value0 integral_value1_d_falls integral_value0_d_rises )
  foreach name $timings $integrals
    let $name = -999
  end

* An empty window gives integ a silent zero, so nothing is measured unless the run reached its end.
  let finish = time[length(time) - 1]
  if finish > 22n
    meas tran asserted_value1 trig v(clk) val=$&vmid rise=5 targ v(y) val=$&vmid rise=5
    meas tran late_value1 trig v(clk) val=$&vmid rise=5 targ v(y_n) val=$&vmid rise=5
    meas tran asserted_value0 trig v(clk) val=$&vmid rise=3 targ v(y_n) val=$&vmid rise=3
    meas tran late_value0 trig v(clk) val=$&vmid rise=3 targ v(y) val=$&vmid rise=3
    meas tran integral_value1 integ i(vdd) from=18n to=22n
    meas tran integral_value0 integ i(vdd) from=10n to=14n
    meas tran integral_value1_d_falls integ i(vdd) from=6n to=10n
    meas tran integral_value0_d_rises integ i(vdd) from=14n to=18n
  end

  foreach name $timings $integrals
    let figure = $name
    if figure = -999
      echo Error: $pass$separator$name found no crossing
      quit 1
    end
  end

* figures in ps and fC
  let value1_delay_asserted_ps = asserted_value1 * 1e12
  let value1_delay_late_ps = late_value1 * 1e12
  let value1_delta_ps = (late_value1 - asserted_value1) * 1e12
  let value0_delay_asserted_ps = asserted_value0 * 1e12
  let value0_delay_late_ps = late_value0 * 1e12
  let value0_delta_ps = (late_value0 - asserted_value0) * 1e12
  let delta_difference_ps = value1_delta_ps - value0_delta_ps
  let value1_charge_fc = -integral_value1 * 1e15
  let value0_charge_fc = -integral_value0 * 1e15
  let charge_difference_fc = value1_charge_fc - value0_charge_fc
  let value1_d_falls_charge_fc = -integral_value1_d_falls * 1e15
  let value0_d_rises_charge_fc = -integral_value0_d_rises * 1e15
  set nominal_figures = ( value1_delay_asserted_ps value1_delay_late_ps value1_delta_ps value0_delay_asserted_ps value0_delay_late_ps value0_delta_ps delta_difference_ps value1_charge_fc value0_charge_fc charge_difference_fc value1_d_falls_charge_fc value0_d_rises_charge_fc )
  setplot const
  foreach name $nominal_figures
    let $name = {$run_plot}.$name
  end
  destroy all

* setup and hold searches
  let search = 0
  foreach name $searches
    let old_level = supply * search_old[search]
    let new_level = supply * search_new[search]
    let held = search_held[search]
    let sign = 2 * search_after[search] - 1
    let low = search_low[search]
    let high = search_high[search]
    let delta_held = 1e-12 * (held * value1_delta_ps + (1 - held) * value0_delta_ps)
    let needed = margin_fraction * delta_held

* Steps 0 and 1 try the bracket ends, the later steps its middle, and the last step runs 30%
* short of the setup or hold found.
    let step = 0
    let last_step = search_steps + 2
    while step <= last_step
      if step = 0
        let offset = low
      else
        if step = 1
          let offset = high
        else
          let offset = (low + high) / 2
        end
      end
      if step = last_step
        let offset = high - short_fraction * abs(high)
      end
      let change = clock_middle + sign * offset - edge / 2
      let change_top = change + edge
      alter @vd[pwl] = [ 0 $&old_level $&change $&old_level $&change_top $&new_level 30n $&new_level ]
      tran 1p 3n 0 $&step_limit
      setcs run_plot = $curplot
      let y_time = -999
      let y_n_time = -999
      meas tran y_time when v(y)=$&vmid rise=1
      meas tran y_n_time when v(y_n)=$&vmid rise=1
      if y_time = -999 | y_n_time = -999
        echo Error: $pass$separator$name found no rail crossing at offset $&offset
        quit 1
      end
      let step_margin = (2 * held - 1) * (y_n_time - y_time)
      setplot const
      let margin = {$run_plot}.step_margin
      destroy all
      let passed = margin ge needed

      if step = 0 & passed
        echo Error: $pass$separator$name passes at the lower end of its bracket
        quit 1
      end
      if step = 1 & passed = 0
        echo Error: $pass$separator$name fails at the upper end of its bracket
        quit 1
      end
      if step = 1
        let found_margin = margin
      end
      if step > 1 & step < last_step
        if passed
          let high = offset
          let found_margin = margin
        else
          let low = offset
        end
      end
      if step = last_step
        let short_offset = offset
        let short_margin = margin
      end
      let step = step + 1
    end

    let $name$separator$unit = high * 1e12
    let $name$separator$margin_unit = found_margin * 1e12
    let $name$separator$short_unit = short_offset * 1e12
    let $name$separator$short_margin_unit = short_margin * 1e12
    let search = search + 1
  end

  set search_figures = ( setup_rise_ps setup_rise_margin_ps setup_rise_short_ps setup_rise_short_margin_ps setup_fall_ps setup_fall_margin_ps setup_fall_short_ps setup_fall_short_margin_ps hold_fall_ps hold_fall_margin_ps hold_fall_short_ps hold_fall_short_margin_ps hold_rise_ps hold_rise_margin_ps hold_rise_short_ps hold_rise_short_margin_ps )

  if $calibrating = 0
* closed forms
* A search reports the passing end of its last step, up to 0.8 ps beyond the threshold.
* Where both rails fire at once the margin is the difference of the two discharges.
    let true_ps = resistance * capacitance_true * ln(2) * 1e12
    let false_ps = resistance * capacitance_false * ln(2) * 1e12
    let clock_ps = clock_delay * 1e12
    let fall_ps = d_n_fall_delay * 1e12
    let rise_ps = d_n_rise_delay * 1e12
    let delta1 = clock_ps + false_ps - true_ps
    let delta0 = clock_ps + true_ps - false_ps
    let expected_value1_delay_asserted_ps = true_ps
    let expected_value1_delay_late_ps = clock_ps + false_ps
    let expected_value1_delta_ps = delta1
    let expected_value0_delay_asserted_ps = false_ps
    let expected_value0_delay_late_ps = clock_ps + true_ps
    let expected_value0_delta_ps = delta0
    let expected_delta_difference_ps = delta1 - delta0
    let expected_value1_charge_fc = (capacitance_true + capacitance_false + capacitance_data) * calibration_supply * 1e15
    let expected_value0_charge_fc = (capacitance_true + capacitance_false) * calibration_supply * 1e15
    let expected_charge_difference_fc = capacitance_data * calibration_supply * 1e15
    let expected_value1_d_falls_charge_fc = expected_value1_charge_fc + capacitance_d_n * calibration_supply * 1e15
    let expected_value0_d_rises_charge_fc = expected_value0_charge_fc + capacitance_d * calibration_supply * 1e15

* D rising: D_N still high when CLK rises fires the false rail too, unless it falls before
* that rail's capacitor reaches half of VDD.
    let expected_setup_rise_ps = fall_ps - false_ps
    let expected_setup_rise_margin_ps = delta1 - false_ps
    let expected_setup_rise_short_ps = expected_setup_rise_ps * (1 - short_fraction)
    let expected_setup_rise_short_margin_ps = false_ps - true_ps
* D falling: the false rail waits for D_N, which rises after D falls.
    let expected_setup_fall_ps = rise_ps - (1 - margin_fraction) * delta0
    let expected_setup_fall_margin_ps = margin_fraction * delta0
    let expected_setup_fall_short_ps = expected_setup_fall_ps * (1 - short_fraction)
    let expected_setup_fall_short_margin_ps = delta0 - rise_ps + expected_setup_fall_short_ps
* D falling after CLK: the false rail fires early once D_N rises.
    let expected_hold_fall_ps = margin_fraction * delta1 - (false_ps - true_ps) - rise_ps
    let expected_hold_fall_margin_ps = margin_fraction * delta1
    let expected_hold_fall_short_ps = expected_hold_fall_ps * (1 - short_fraction)
    let expected_hold_fall_short_margin_ps = expected_hold_fall_short_ps + rise_ps + false_ps - true_ps
* D rising after CLK: the true rail fires as D rises.
    let expected_hold_rise_ps = margin_fraction * delta0 + false_ps - true_ps
    let expected_hold_rise_margin_ps = margin_fraction * delta0
    let expected_hold_rise_short_ps = expected_hold_rise_ps * (1 - short_fraction)
    let expected_hold_rise_short_margin_ps = expected_hold_rise_short_ps + true_ps - false_ps

    foreach name $nominal_figures $search_figures
      let figure = $name
      let expected = expected_$name
      echo calibration_$name = $&figure
      echo calibration_$name$separator$suffix = $&expected
      if abs(figure - expected) > 0.02 * abs(expected)
        echo Error: calibration_$name is more than 2 percent from its closed form
        set failed
      end
    end
    if $?failed
      quit 1
    end
  else
    foreach name $nominal_figures $search_figures
      let figure = $name
      echo $pass$separator$name = $&figure
    end
  end

* The pass loop makes its vectors in the current plot and reads them back after its own
* runs, which works only from the const plot, so const is made current again.
  setplot const
end

quit 0
.endc

.end
