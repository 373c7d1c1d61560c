* TEL_INV keeper and delay sizing, typ and slow corners

.control
set num_threads=1
set separator = _

* kit and work folder
* PDK_ROOT comes from the environment. set lowercases the name before the lookup and finds
* nothing, so every path is built with setcs.
setcs root = "$PDK_ROOT"
strcmp root_compare "$root" ""
if $root_compare = 0
  echo "PDK_ROOT is not set"
  quit 1
end
setcs kit = $root/ihp-sg13g2/libs.tech/ngspice
setcs corner_lib = $kit/models/cornerMOSlv.lib
setcs work = build/sizing
setcs view = $work/TEL_INV.spice
setcs bare_view = $work/TEL_INV_BARE.spice
setcs removed = $work/removed_keepers.spice

* The nqs module is left out because ngspice 45 crashed in the long slow run with it loaded.
* Only the kit's rf models need it, so every device prints a harmless unknown model warning.
osdi $kit/osdi/psp103.osdi

* simulation views
* The CDL calls the kit's subcircuit-wrapped devices with M instances, which ngspice cannot resolve,
* so the views are rewritten with X instances. The bare view has the keepers MP2 and MP5 removed.
* ngspice takes redirection and backslashes for itself, so sed writes its own output with w.
* Each keeper found also leaves a .csparam flag, and a missing flag stops the run, so a
* renamed keeper cannot stay in the bare view unnoticed.
shell mkdir -p $work
shell sed -n -E -e "s/^M/XM/" -e "w $view" cells/TEL_INV.cdl
shell sed -n -E -e "/^MP[25] /d" -e "s/^M/XM/" -e "s/^[.]SUBCKT TEL_INV /.SUBCKT TEL_INV_BARE /" -e "w $bare_view" cells/TEL_INV.cdl
shell sed -n -e "s/^MP2 .*/.csparam removed_mp2 = 1/w $removed" -e "s/^MP5 .*/.csparam removed_mp5 = 1/w $removed" cells/TEL_INV.cdl
let removed_mp2 = 0
let removed_mp5 = 0

* calibration on ideal parts
* Every kind of figure is first measured with the statements used on the cell, on sources,
* resistors, capacitors and switches whose answers are closed forms. A figure more than 2%
* from its closed form fails the run.
let vdd = 1.2
let quiet_level = vdd / 2
let resistance = 10k
let slow_resistance = 1.25 * resistance
let capacitance = 10f
let store_capacitance = 25f
let hold_low = 0.75 * vdd
let hold_high = 1.05 * vdd
setcs netlist = $work/calibration

* The edges take 1 ps instead of the cell's 50 ps, so the RC stages see a step.
* LATE follows CLK by 300 ps.
* The discharge switch reads -CLK and closes below 0.3 V, the charge switch above 0.9 V,
* so both are never closed together and VSUPPLY only charges CSTORE.
* HOLD starts at 0 outside the window and dips to 0.75 and peaks at 1.05 of VDD inside it.
* SENSE falls through 90% of VDD at 1002.1 ns, halfway along the ramp.
echo "* calibration" > $netlist
echo "vclk clk 0 pwl(0 0 2n 0 2.001n $&vdd 4n $&vdd 4.001n 0 6n 0 6.001n $&vdd 8n $&vdd 8.001n 0" >> $netlist
echo "+ 10n 0 10.001n $&vdd 12n $&vdd 12.001n 0 14n 0 14.001n $&vdd 16n $&vdd 16.001n 0)" >> $netlist
echo "vlate late 0 pwl(0 0 2.3n 0 2.301n $&vdd 4.3n $&vdd 4.301n 0 6.3n 0 6.301n $&vdd 8.3n $&vdd 8.301n 0" >> $netlist
echo "+ 10.3n 0 10.301n $&vdd 12.3n $&vdd 12.301n 0 14.3n 0 14.301n $&vdd 16.3n $&vdd 16.301n 0)" >> $netlist
echo "rfirst clk y_first $&resistance" >> $netlist
echo "cfirst y_first 0 $&capacitance" >> $netlist
echo "rsecond late y_second $&resistance" >> $netlist
echo "csecond y_second 0 $&capacitance" >> $netlist
echo "rslow late y_slow $&slow_resistance" >> $netlist
echo "cslow y_slow 0 $&capacitance" >> $netlist
echo "vsupply supply 0 $&vdd" >> $netlist
echo "scharge supply store clk 0 charge_switch" >> $netlist
echo "sdischarge store 0 0 clk discharge_switch" >> $netlist
echo "cstore store 0 $&store_capacitance" >> $netlist
echo ".model charge_switch sw vt=0.9 ron=1k roff=1e12" >> $netlist
echo ".model discharge_switch sw vt=-0.3 ron=1k roff=1e12" >> $netlist
echo "vhold hold 0 pwl(0 0 2n 0 2.05n $&vdd 500n $&vdd 600n $&hold_low 700n $&vdd 1.2u $&vdd 1.3u $&hold_high 1.4u $&vdd)" >> $netlist
echo "vsense sense 0 pwl(0 0 2n 0 2.05n $&vdd 902.1n $&vdd 1.9021u 0)" >> $netlist
echo "vramp ramp 0 pwl(0 0 2.2n 0 2.002u $&quiet_level)" >> $netlist
echo ".end" >> $netlist
source $netlist

* closed forms
let closed_delay50_ps = resistance * capacitance * ln(2) * 1e12
let closed_complete90_ps = resistance * capacitance * ln(10) * 1e12
let closed_output_delta_ps = 300
let closed_slowdown_percent = 100 * (slow_resistance - resistance) / resistance
let closed_charge_fc = store_capacitance * vdd * 1e15
let closed_hold_min = 0.75
let closed_hold_max = 1.05
let closed_noise = 0.25
set suffix = expected

* timing and charge
tran 1p 18n
let vmid = vdd / 2
let vhigh = 0.9 * vdd
foreach name delay_first complete_first delay_second eval_fast eval_slow integral
  let $name = -999
end
let finish = time[length(time) - 1]
if finish > 17.9n
  meas tran delay_first trig v(clk) val=$&vmid rise=3 targ v(y_first) val=$&vmid rise=3
  meas tran complete_first trig v(clk) val=$&vmid rise=3 targ v(y_first) val=$&vhigh rise=3
  meas tran delay_second trig v(clk) val=$&vmid rise=3 targ v(y_second) val=$&vmid rise=3
  meas tran eval_fast trig v(late) val=$&vmid rise=3 targ v(y_second) val=$&vmid rise=3
  meas tran eval_slow trig v(late) val=$&vmid rise=3 targ v(y_slow) val=$&vmid rise=3
  meas tran integral integ i(vsupply) from=10n to=14n
end

set calibration_figures = ( delay50_ps complete90_ps output_delta_ps slowdown_percent charge_fc )
foreach name $calibration_figures
  let calibration_$name = -999
end
if delay_first > -999
  let calibration_delay50_ps = delay_first * 1e12
end
if complete_first > -999
  let calibration_complete90_ps = complete_first * 1e12
end
if delay_first > -999 & delay_second > -999
  let calibration_output_delta_ps = (delay_second - delay_first) * 1e12
end
if eval_fast > -999 & eval_slow > -999
  let calibration_slowdown_percent = 100 * (eval_slow - eval_fast) / eval_fast
end
if integral > -999
  let calibration_charge_fc = -integral * 1e15
end

foreach name $calibration_figures
  let figure = calibration_$name
  let expected = closed_$name
  if figure = -999
    echo calibration_$name = failed
    set failed
  else
    echo calibration_$name = $&figure
    if abs(figure - expected) > 0.02 * abs(expected)
      echo calibration_$name is more than 2 percent from its closed form
      set failed
    end
  end
  echo calibration_$name$separator$suffix = $&expected
end

* hold and noise readings
tran 1n 2.01u
let vhigh = 0.9 * vdd
set calibration_figures = ( hold_min hold_max noise )
foreach name $calibration_figures
  let $name = -999
end
let finish = time[length(time) - 1]
if finish > 2.009u
  meas tran hold_min min v(hold) from=2.2n to=2.002u
  meas tran hold_max max v(hold) from=2.2n to=2.002u
  meas tran noise find v(ramp) when v(sense)=$&vhigh fall=1 from=2.2n to=2.002u
end

set unit = ratio
foreach name $calibration_figures
  let figure = $name
  let expected = closed_$name
  if figure = -999
    echo calibration_$name$separator$unit = failed
    set failed
  else
    let figure = figure / vdd
    echo calibration_$name$separator$unit = $&figure
    if abs(figure - expected) > 0.02 * abs(expected)
      echo calibration_$name$separator$unit is more than 2 percent from its closed form
      set failed
    end
  end
  echo calibration_$name$separator$unit$separator$suffix = $&expected
end

* The corner loop makes its vectors in the current plot and reads them back after its own
* runs, which works only from the const plot, so const is made current again.
setplot const

* corners
set corners = ( typ slow )
set processes = ( tt ss )
set temps = ( 25 125 )
compose supplies values 1.2 1.08

let index = 0
foreach corner $corners
  let index = index + 1
  set process = $processes[$&index]
  set temp = $temps[$&index]
  let vdd = supplies[index - 1]
  setcs netlist = $work/tel_inv_$corner

* testbench
* Data alternates 1, 0, 1, 0 over four 4 ns cycles with CLK rising at 2, 6, 10 and 14 ns.
* The first input starts to rise 100 ps after CLK does and its partner 300 ps later.
* Both fall 100 ps after CLK. The hold cells get one 2 us evaluation with A_N tied low.
* The noise cells share it, with A_N ramped from 0 to VDD/2 instead.
  let quiet_level = vdd / 2
  echo "* tel_inv sizing $corner" > $netlist
  echo ".lib $corner_lib mos_$process" >> $netlist
  echo ".include $view" >> $netlist
  echo ".include $bare_view" >> $netlist
  echo ".include $removed" >> $netlist
  echo ".temp $temp" >> $netlist
  echo "vclk clk 0 pwl(0 0 2n 0 2.05n $&vdd 4n $&vdd 4.05n 0 6n 0 6.05n $&vdd 8n $&vdd 8.05n 0" >> $netlist
  echo "+ 10n 0 10.05n $&vdd 12n $&vdd 12.05n 0 14n 0 14.05n $&vdd 16n $&vdd 16.05n 0)" >> $netlist
  echo "va a 0 pwl(0 0 2.1n 0 2.15n $&vdd 4.1n $&vdd 4.15n 0 6.4n 0 6.45n $&vdd 8.1n $&vdd 8.15n 0" >> $netlist
  echo "+ 10.1n 0 10.15n $&vdd 12.1n $&vdd 12.15n 0 14.4n 0 14.45n $&vdd 16.1n $&vdd 16.15n 0)" >> $netlist
  echo "va_n a_n 0 pwl(0 0 2.4n 0 2.45n $&vdd 4.1n $&vdd 4.15n 0 6.1n 0 6.15n $&vdd 8.1n $&vdd 8.15n 0" >> $netlist
  echo "+ 10.4n 0 10.45n $&vdd 12.1n $&vdd 12.15n 0 14.1n 0 14.15n $&vdd 16.1n $&vdd 16.15n 0)" >> $netlist
  echo "vkeeper vdd_keeper 0 $&vdd" >> $netlist
  echo "vbare vdd_bare 0 $&vdd" >> $netlist
  echo "xkeeper a a_n clk y_keeper y_n_keeper vdd_keeper 0 TEL_INV" >> $netlist
  echo "xbare a a_n clk y_bare y_n_bare vdd_bare 0 TEL_INV_BARE" >> $netlist
  echo "cy_keeper y_keeper 0 5f" >> $netlist
  echo "cy_n_keeper y_n_keeper 0 5f" >> $netlist
  echo "cy_bare y_bare 0 5f" >> $netlist
  echo "cy_n_bare y_n_bare 0 5f" >> $netlist
  echo "vhold_clk hold_clk 0 pwl(0 0 2n 0 2.05n $&vdd 2.002u $&vdd 2.00205u 0)" >> $netlist
  echo "vhold_a hold_a 0 pwl(0 0 2.1n 0 2.15n $&vdd 2.0021u $&vdd 2.00215u 0)" >> $netlist
  echo "vhold_keeper vdd_hold_keeper 0 $&vdd" >> $netlist
  echo "vhold_bare vdd_hold_bare 0 $&vdd" >> $netlist
  echo "xhold_keeper hold_a 0 hold_clk hold_y_keeper hold_y_n_keeper vdd_hold_keeper 0 TEL_INV" >> $netlist
  echo "xhold_bare hold_a 0 hold_clk hold_y_bare hold_y_n_bare vdd_hold_bare 0 TEL_INV_BARE" >> $netlist
  echo "chold_y_keeper hold_y_keeper 0 5f" >> $netlist
  echo "chold_y_n_keeper hold_y_n_keeper 0 5f" >> $netlist
  echo "chold_y_bare hold_y_bare 0 5f" >> $netlist
  echo "chold_y_n_bare hold_y_n_bare 0 5f" >> $netlist
  echo "vnoise_a_n noise_a_n 0 pwl(0 0 2.2n 0 2.002u $&quiet_level)" >> $netlist
  echo "xnoise_keeper hold_a noise_a_n hold_clk noise_y_keeper noise_y_n_keeper vdd_hold_keeper 0 TEL_INV" >> $netlist
  echo "xnoise_bare hold_a noise_a_n hold_clk noise_y_bare noise_y_n_bare vdd_hold_bare 0 TEL_INV_BARE" >> $netlist
  echo "cnoise_y_keeper noise_y_keeper 0 5f" >> $netlist
  echo "cnoise_y_n_keeper noise_y_n_keeper 0 5f" >> $netlist
  echo "cnoise_y_bare noise_y_bare 0 5f" >> $netlist
  echo "cnoise_y_n_bare noise_y_n_bare 0 5f" >> $netlist
  echo ".end" >> $netlist
  source $netlist
  if removed_mp2 = 0 | removed_mp5 = 0
    echo "keeper MP2 or MP5 not found in cells/TEL_INV.cdl"
    quit 1
  end

* timing and charge
  tran 1p 18n
  let vmid = vdd / 2
  let vhigh = 0.9 * vdd

* A failed meas leaves its vector at -999.
  foreach data value1 value0
    foreach name delay_asserted delay_late complete_asserted complete_late eval_keeper eval_bare eval90_keeper eval90_bare integral
      let $name$separator$data = -999
    end
  end

* Empty windows give min, max and integ a silent zero, so the measures are skipped
* unless the run reached its end.
  let finish = time[length(time) - 1]
  if finish > 17.9n
* value 1 in cycle 3
    meas tran delay_asserted_value1 trig v(clk) val=$&vmid rise=3 targ v(y_n_keeper) val=$&vmid rise=3
    meas tran delay_late_value1 trig v(clk) val=$&vmid rise=3 targ v(y_keeper) val=$&vmid rise=3
    meas tran complete_asserted_value1 trig v(clk) val=$&vmid rise=3 targ v(y_n_keeper) val=$&vhigh rise=3
    meas tran complete_late_value1 trig v(clk) val=$&vmid rise=3 targ v(y_keeper) val=$&vhigh rise=3
    meas tran eval_keeper_value1 trig v(a) val=$&vmid rise=3 targ v(y_n_keeper) val=$&vmid rise=3
    meas tran eval_bare_value1 trig v(a) val=$&vmid rise=3 targ v(y_n_bare) val=$&vmid rise=3
    meas tran eval90_keeper_value1 trig v(a) val=$&vmid rise=3 targ v(y_n_keeper) val=$&vhigh rise=3
    meas tran eval90_bare_value1 trig v(a) val=$&vmid rise=3 targ v(y_n_bare) val=$&vhigh rise=3
    meas tran integral_value1 integ i(vkeeper) from=10n to=14n

* value 0 in cycle 4
    meas tran delay_asserted_value0 trig v(clk) val=$&vmid rise=4 targ v(y_keeper) val=$&vmid rise=4
    meas tran delay_late_value0 trig v(clk) val=$&vmid rise=4 targ v(y_n_keeper) val=$&vmid rise=4
    meas tran complete_asserted_value0 trig v(clk) val=$&vmid rise=4 targ v(y_keeper) val=$&vhigh rise=4
    meas tran complete_late_value0 trig v(clk) val=$&vmid rise=4 targ v(y_n_keeper) val=$&vhigh rise=4
    meas tran eval_keeper_value0 trig v(a_n) val=$&vmid rise=4 targ v(y_keeper) val=$&vmid rise=4
    meas tran eval_bare_value0 trig v(a_n) val=$&vmid rise=4 targ v(y_bare) val=$&vmid rise=4
    meas tran eval90_keeper_value0 trig v(a_n) val=$&vmid rise=4 targ v(y_keeper) val=$&vhigh rise=4
    meas tran eval90_bare_value0 trig v(a_n) val=$&vmid rise=4 targ v(y_bare) val=$&vhigh rise=4
    meas tran integral_value0 integ i(vkeeper) from=14n to=18n
  end

  foreach data value1 value0
    let delay_asserted = delay_asserted_$data
    let delay_late = delay_late_$data
    let complete_asserted = complete_asserted_$data
    let complete_late = complete_late_$data
    let eval_keeper = eval_keeper_$data
    let eval_bare = eval_bare_$data
    let eval90_keeper = eval90_keeper_$data
    let eval90_bare = eval90_bare_$data
    let integral = integral_$data

* figures in ps, fC and percent
    let delay_asserted_ps = -999
    let delay_late_ps = -999
    let output_delta_ps = -999
    let complete_asserted_ps = -999
    let complete_late_ps = -999
    let eval_keeper_ps = -999
    let eval_bare_ps = -999
    let keeper_slowdown_percent = -999
    let eval90_keeper_ps = -999
    let eval90_bare_ps = -999
    let keeper_slowdown90_percent = -999
    let charge_fc = -999
    if delay_asserted > -999
      let delay_asserted_ps = delay_asserted * 1e12
    end
    if delay_late > -999
      let delay_late_ps = delay_late * 1e12
    end
    if delay_asserted > -999 & delay_late > -999
      let output_delta_ps = (delay_late - delay_asserted) * 1e12
    end
    if complete_asserted > -999
      let complete_asserted_ps = complete_asserted * 1e12
    end
    if complete_late > -999
      let complete_late_ps = complete_late * 1e12
    end
    if eval_keeper > -999
      let eval_keeper_ps = eval_keeper * 1e12
    end
    if eval_bare > -999
      let eval_bare_ps = eval_bare * 1e12
    end
    if eval_keeper > -999 & eval_bare > -999
      let keeper_slowdown_percent = 100 * (eval_keeper - eval_bare) / eval_bare
    end
    if eval90_keeper > -999
      let eval90_keeper_ps = eval90_keeper * 1e12
    end
    if eval90_bare > -999
      let eval90_bare_ps = eval90_bare * 1e12
    end
    if eval90_keeper > -999 & eval90_bare > -999
      let keeper_slowdown90_percent = 100 * (eval90_keeper - eval90_bare) / eval90_bare
    end
    if integral > -999
      let charge_fc = -integral * 1e15
    end

    foreach name delay_asserted_ps delay_late_ps output_delta_ps complete_asserted_ps complete_late_ps eval_keeper_ps eval_bare_ps keeper_slowdown_percent eval90_keeper_ps eval90_bare_ps keeper_slowdown90_percent charge_fc
      let figure = $name
      if figure = -999
        echo $corner$separator$data$separator$name = failed
        set failed
      else
        echo $corner$separator$data$separator$name = $&figure
      end
    end
  end

* hold through a long evaluation
  tran 1n 2.01u

* Vectors made after a tran stay in its plot, so vhigh is made again for this one.
* A DYN that stays above 90% VDD up to the end of the ramp fails its noise figure.
  let vhigh = 0.9 * vdd
  set hold_figures = ( hold_min_dyn_keeper hold_min_dyn_bare hold_max_y_keeper hold_max_y_bare hold_min_y_n_keeper hold_min_y_n_bare noise_keeper noise_bare )
  foreach name $hold_figures
    let $name = -999
  end
  let finish = time[length(time) - 1]
  if finish > 2.009u
    meas tran hold_min_dyn_keeper min v(xhold_keeper.dyn) from=2.2n to=2.002u
    meas tran hold_min_dyn_bare min v(xhold_bare.dyn) from=2.2n to=2.002u
    meas tran hold_max_y_keeper max v(hold_y_keeper) from=2.2n to=2.002u
    meas tran hold_max_y_bare max v(hold_y_bare) from=2.2n to=2.002u
    meas tran hold_min_y_n_keeper min v(hold_y_n_keeper) from=3n to=2.002u
    meas tran hold_min_y_n_bare min v(hold_y_n_bare) from=3n to=2.002u
    meas tran noise_keeper find v(noise_a_n) when v(xnoise_keeper.dyn)=$&vhigh fall=1 from=2.2n to=2.002u
    meas tran noise_bare find v(noise_a_n) when v(xnoise_bare.dyn)=$&vhigh fall=1 from=2.2n to=2.002u
  end

* figures as a fraction of VDD
  set unit = ratio
  foreach name $hold_figures
    let figure = $name
    if figure = -999
      echo $corner$separator$name$separator$unit = failed
      set failed
    else
      let figure = figure / vdd
      echo $corner$separator$name$separator$unit = $&figure
    end
  end
end

if $?failed
  quit 1
end
quit 0
.endc

.end
