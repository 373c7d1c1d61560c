* TEL_AND2 keeper against charge sharing, noise and leakage, extracted cell, typ and slow corners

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
setcs extracted = build/extracted/TEL_AND2.spice
setcs work = build/and2/keeper
setcs found = $work/found.spice
setcs bare = $work/TEL_AND2_BARE.spice

* The nqs module is left out, as in the TEL_INV sizing testbench.
osdi $kit/osdi/psp103.osdi

* views of the extracted cell
* sed writes its own files with w, because ngspice takes redirection for itself. The found file
* holds a .csparam flag for the subcircuit line with the schematic's ports, one for any port
* beyond them, and one for each keeper removed from the bare view. A keeper is the pMOS whose
* gate is Y or Y_N. A missing flag stops the run, so a renamed net cannot leave a keeper in.
shell mkdir -p $work
shell rm -f $found $bare
shell sed -n -E -e "/^[.]subckt TEL_AND2 A A_N B B_N CLK Y Y_N VDD VSS [^ ]/s/.*/.csparam extra_ports = 1/w $found" -e "s/^[.]subckt TEL_AND2 A A_N B B_N CLK Y Y_N VDD VSS.*/.csparam found_ports = 1/w $found" -e "s/^X[0-9]+ [^ ]+ Y [^ ]+ VDD sg13_lv_pmos .*/.csparam removed_true = 1/w $found" -e "s/^X[0-9]+ [^ ]+ Y_N [^ ]+ VDD sg13_lv_pmos .*/.csparam removed_false = 1/w $found" $extracted
shell sed -n -E -e "/^X[0-9]+ [^ ]+ Y [^ ]+ VDD sg13_lv_pmos /d" -e "/^X[0-9]+ [^ ]+ Y_N [^ ]+ VDD sg13_lv_pmos /d" -e "s/^[.]subckt TEL_AND2 /.subckt TEL_AND2_BARE /" -e "w $bare" $extracted

* Two runs a pass, each with the keeper cell and the bare cell side by side.
* The sharing run discharges MID first, so that the later charge sharing is the worst one:
* B is high alone while CLK is high from 0.5 to 1.5 ns and falls before CLK does. CLK rises
* again at 2.5 ns and A rises 100 ps later, with B low to the end of the run at 6 ns.
* The hold run keeps CLK high for 2 us. The hold cells have A low and B high (one device of
* the stack off) and A_N and B_N low. The noise cells ramp one quiet input from 0 to VDD/2 over
* the 2 us, A with B high, and A_N with B_N low.

* calibration parts
* The calibration pass uses the same sources and measures with the same statements, on ideal
* cells built from behavioural sources. In them DYN drops to a set fraction of VDD while A is
* high and B low, falls by a set gain times A while B is high, and DYN_N falls by a set gain
* times A_N. Y is VDD less DYN. A Gaussian dip in the middle of the hold run and a bump after
* it give the hold minimum a closed form that a maximum would miss. The bare cell has its own
* fractions and gains. A figure more than 2% from its closed form stops the run.
let share_keeper = 0.15
let share_bare = 0.35
let gain_keeper = 1.0
let gain_bare = 2.0
let gain_n_keeper = 0.5
let gain_n_bare = 1.25
let offset_bare = 0.02
let dip_dyn = 0.03
let dip_dyn_n = 0.04
set suffix = expected
set unit = ratio

* closed forms, as fractions of VDD
let expected_share_min_dyn_keeper = 1 - share_keeper
let expected_share_min_dyn_bare = 1 - offset_bare - share_bare
let expected_share_max_y_keeper = share_keeper
let expected_share_max_y_bare = offset_bare + share_bare
let expected_hold_min_dyn_keeper = 1 - dip_dyn
let expected_hold_min_dyn_bare = 1 - offset_bare - dip_dyn
let expected_hold_min_dyn_n_keeper = 1 - dip_dyn_n
let expected_hold_min_dyn_n_bare = 1 - offset_bare - dip_dyn_n
let expected_noise_true_keeper = 0.1 / gain_keeper
let expected_noise_true_bare = (0.1 - offset_bare) / gain_bare
let expected_noise_false_keeper = 0.1 / gain_n_keeper
let expected_noise_false_bare = (0.1 - offset_bare) / gain_n_bare

set passes = ( calibration typ slow )
set processes = ( none tt ss )
set temps = ( 25 25 125 )
compose supplies values 1.2 1.2 1.08

let index = 0
foreach pass $passes
  let index = index + 1
  set process = $processes[$&index]
  set temperature = $temps[$&index]
  let supply = supplies[index - 1]
  let quiet_level = supply / 2
  strcmp calibrating "$pass" "calibration"
  setcs share_netlist = $work/tel_and2_share_$pass
  setcs hold_netlist = $work/tel_and2_hold_$pass

* The flags are read from a netlist of their own, because sourcing a netlist that includes a
* missing file ends ngspice before the bench can say what is missing.
  if $calibrating ne 0
    let found_ports = 0
    let extra_ports = 0
    let removed_true = 0
    let removed_false = 0
    echo "* flags" > $work/flags.spice
    echo ".include $found" >> $work/flags.spice
    echo "rflags flags 0 1" >> $work/flags.spice
    echo ".end" >> $work/flags.spice
    source $work/flags.spice
    if found_ports = 0 | extra_ports = 1
      echo "$extracted holds no TEL_AND2 with the schematic's ports; run signoff extract first"
      quit 1
    end
    if removed_true = 0 | removed_false = 0
      echo "$extracted has no pMOS gated by Y or by Y_N, so the bare view would keep a keeper"
      quit 1
    end
  end

* cells
  setcs cells = $work/cells_$pass
  echo "* cells $pass" > $cells
  if $calibrating = 0
    foreach cell keeper bare
      strcmp bare_cell "$cell" "bare"
      if $bare_cell ne 0
        set name = TEL_AND2
        let share = share_keeper
        let gain = gain_keeper
        let gain_n = gain_n_keeper
        let offset = 0
      else
        set name = TEL_AND2_BARE
        let share = share_bare
        let gain = gain_bare
        let gain_n = gain_n_bare
        let offset = offset_bare
      end
      echo ".subckt $name A A_N B B_N CLK Y Y_N VDD VSS" >> $cells
      echo "bdyn dyn VSS v = v(VDD) * (1 - $&offset - $&dip_dyn * exp(-((time - 1.5u) / 100n)^2) + 0.02 * exp(-((time - 1.8u) / 100n)^2) - $&share * u(v(A) - v(VDD) / 2) * (1 - u(v(B) - v(VDD) / 2))) - $&gain * v(A) * u(v(B) - v(VDD) / 2)" >> $cells
      echo "bdyn_n dyn_n VSS v = v(VDD) * (1 - $&offset - $&dip_dyn_n * exp(-((time - 1.5u) / 100n)^2) + 0.02 * exp(-((time - 1.8u) / 100n)^2)) - $&gain_n * v(A_N) * (1 - u(v(B_N) - v(VDD) / 2))" >> $cells
      echo "by Y VSS v = v(VDD) - v(dyn)" >> $cells
      echo "by_n Y_N VSS v = v(VDD) - v(dyn_n)" >> $cells
      echo ".ends" >> $cells
    end
  else
    echo ".lib $corner_lib mos_$process" >> $cells
    echo ".include $extracted" >> $cells
    echo ".include $bare" >> $cells
    echo ".temp $temperature" >> $cells
  end
  echo ".include $found" >> $cells

* sharing run
  echo "* tel_and2 charge sharing $pass" > $share_netlist
  echo ".include $cells" >> $share_netlist
  echo "vdd vdd 0 $&supply" >> $share_netlist
  echo "vclk clk 0 pwl(0 0 0.5n 0 0.55n $&supply 1.5n $&supply 1.55n 0 2.5n 0 2.55n $&supply)" >> $share_netlist
  echo "va a 0 pwl(0 0 2.6n 0 2.65n $&supply)" >> $share_netlist
  echo "vb b 0 pwl(0 0 0.6n 0 0.65n $&supply 1.2n $&supply 1.25n 0)" >> $share_netlist
  echo "xshare a 0 b 0 clk y y_n vdd 0 TEL_AND2" >> $share_netlist
  echo "xshare_bare a 0 b 0 clk y_bare y_n_bare vdd 0 TEL_AND2_BARE" >> $share_netlist
  echo "cy y 0 5f" >> $share_netlist
  echo "cy_bare y_bare 0 5f" >> $share_netlist
  echo ".end" >> $share_netlist

* hold and noise run
  echo "* tel_and2 hold and noise $pass" > $hold_netlist
  echo ".include $cells" >> $hold_netlist
  echo "vdd vdd 0 $&supply" >> $hold_netlist
  echo "vclk clk 0 pwl(0 0 2n 0 2.05n $&supply 2.002u $&supply 2.00205u 0)" >> $hold_netlist
  echo "vhigh high 0 pwl(0 0 2.1n 0 2.15n $&supply 2.0021u $&supply 2.00215u 0)" >> $hold_netlist
  echo "vramp ramp 0 pwl(0 0 2.2n 0 2.002u $&quiet_level)" >> $hold_netlist
  foreach cell keeper bare
    strcmp bare_cell "$cell" "bare"
    if $bare_cell ne 0
      set name = TEL_AND2
    else
      set name = TEL_AND2_BARE
    end
    echo "xhold_$cell 0 0 high 0 clk hold_y_$cell hold_y_n_$cell vdd 0 $name" >> $hold_netlist
    echo "xnoise_$cell ramp 0 high 0 clk noise_y_$cell noise_y_n_$cell vdd 0 $name" >> $hold_netlist
    echo "xnoise_n_$cell 0 ramp 0 0 clk noise_n_y_$cell noise_n_y_n_$cell vdd 0 $name" >> $hold_netlist
    foreach node hold_y hold_y_n noise_y noise_y_n noise_n_y noise_n_y_n
      echo "c$node$separator$cell $node$separator$cell 0 5f" >> $hold_netlist
    end
  end
  echo ".end" >> $hold_netlist

  source $share_netlist

* charge sharing
  tran 1p 6n 0 5p
  let vhigh = 0.9 * supply
  set share_figures = ( share_min_dyn_keeper share_min_dyn_bare share_max_y_keeper share_max_y_bare )
  foreach name $share_figures
    let $name = -999
  end

* An empty window gives min and max a silent zero, so nothing is measured unless the run
* reached its end.
  let finish = time[length(time) - 1]
  if finish > 5.99n
    meas tran share_min_dyn_keeper min v(xshare.dyn) from=2.6n to=6n
    meas tran share_min_dyn_bare min v(xshare_bare.dyn) from=2.6n to=6n
    meas tran share_max_y_keeper max v(y) from=2.6n to=6n
    meas tran share_max_y_bare max v(y_bare) from=2.6n to=6n
  end
  foreach name $share_figures
    let figure = $name
    if figure = -999
      echo $pass$separator$name found nothing
      quit 1
    end
    let figure = figure / supply
    if $calibrating = 0
      let expected = expected_$name
      echo calibration_$name$separator$unit = $&figure
      echo calibration_$name$separator$unit$separator$suffix = $&expected
      if abs(figure - expected) > 0.02 * abs(expected)
        echo calibration_$name$separator$unit is more than 2 percent from its closed form
        set failed
      end
    else
      echo $pass$separator$name$separator$unit = $&figure
    end
  end
  setplot const

* hold and noise
  source $hold_netlist
  tran 1n 2.01u
  let vhigh = 0.9 * supply
  set hold_figures = ( hold_min_dyn_keeper hold_min_dyn_bare hold_min_dyn_n_keeper hold_min_dyn_n_bare noise_true_keeper noise_true_bare noise_false_keeper noise_false_bare )
  foreach name $hold_figures
    let $name = -999
  end
  let finish = time[length(time) - 1]
  if finish > 2.009u
    meas tran hold_min_dyn_keeper min v(xhold_keeper.dyn) from=2.2n to=2.002u
    meas tran hold_min_dyn_bare min v(xhold_bare.dyn) from=2.2n to=2.002u
    meas tran hold_min_dyn_n_keeper min v(xhold_keeper.dyn_n) from=2.2n to=2.002u
    meas tran hold_min_dyn_n_bare min v(xhold_bare.dyn_n) from=2.2n to=2.002u
    meas tran noise_true_keeper find v(ramp) when v(xnoise_keeper.dyn)=$&vhigh fall=1 from=2.2n to=2.002u
    meas tran noise_true_bare find v(ramp) when v(xnoise_bare.dyn)=$&vhigh fall=1 from=2.2n to=2.002u
    meas tran noise_false_keeper find v(ramp) when v(xnoise_n_keeper.dyn_n)=$&vhigh fall=1 from=2.2n to=2.002u
    meas tran noise_false_bare find v(ramp) when v(xnoise_n_bare.dyn_n)=$&vhigh fall=1 from=2.2n to=2.002u
  end

* A dynamic node that stays above 90% of VDD up to the end of the ramp fails its noise figure.
  foreach name $hold_figures
    let figure = $name
    if figure = -999
      echo $pass$separator$name found nothing
      quit 1
    end
    let figure = figure / supply
    if $calibrating = 0
      let expected = expected_$name
      echo calibration_$name$separator$unit = $&figure
      echo calibration_$name$separator$unit$separator$suffix = $&expected
      if abs(figure - expected) > 0.02 * abs(expected)
        echo calibration_$name$separator$unit is more than 2 percent from its closed form
        set failed
      end
    else
      echo $pass$separator$name$separator$unit = $&figure
    end
  end
  if $?failed
    quit 1
  end

* The pass loop reads its vectors back from the const plot, so const is made current again.
  setplot const
end

quit 0
.endc

.end
