* TEL_AND2 rail delays and wiring capacitance of the extracted cell, typ and slow corners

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
setcs work = build/and2/rails
setcs found = $work/found.spice
setcs wiring = $work/TEL_AND2_WIRING.spice

* The nqs module is left out, as in the TEL_INV sizing testbench.
osdi $kit/osdi/psp103.osdi

* views of the extracted cell
* The check flags and the wiring view are written by sed, which ngspice cannot redirect for,
* so sed writes its own files with w. The found file holds a .csparam flag for the subcircuit
* line with the schematic's ports, and another for any port beyond them.
* The wiring view keeps only the extracted capacitors and brings the internal nets out as ports.
* A capacitor on a net outside the schematic's sets a flag, because such a net would float in
* the wiring view and lower the figures.
shell mkdir -p $work
shell rm -f $found $wiring
shell sed -n -E -e "/^[.]subckt TEL_AND2 A A_N B B_N CLK Y Y_N VDD VSS [^ ]/s/.*/.csparam extra_ports = 1/w $found" -e "s/^[.]subckt TEL_AND2 A A_N B B_N CLK Y Y_N VDD VSS.*/.csparam found_ports = 1/w $found" -e "/^Cw[0-9]+ (A|A_N|B|B_N|CLK|Y|Y_N|VDD|VSS|dyn|dyn_n|mid|foot|foot_a_n|foot_b_n) (A|A_N|B|B_N|CLK|Y|Y_N|VDD|VSS|dyn|dyn_n|mid|foot|foot_a_n|foot_b_n) [^ ]+/!s/^Cw.*/.csparam unknown_net = 1/w $found" $extracted
shell sed -n -E -e "s/^[.]subckt TEL_AND2 A A_N B B_N CLK Y Y_N VDD VSS/.subckt TEL_AND2_WIRING A A_N B B_N CLK Y Y_N VDD VSS dyn dyn_n mid foot foot_a_n foot_b_n/w $wiring" -e "/^Cw/w $wiring" -e "/^[.]ends/w $wiring" $extracted

* Inputs follow TEL order with a 4 ns clock. CLK rises at 2, 6, 10, 14 and 18 ns. In the first
* four cycles the values (A, B) are (1,1), (1,0), (0,1) and (0,0). The asserted rail of each
* pair starts to rise 100 ps after CLK and the late rail 300 ps after that. In the fifth cycle
* A, B and A_N rise 1 ns before CLK and B_N stays low, for the CLK arcs. Every input falls
* 100 ps after CLK falls. Edges take 50 ps.
* Each delay comes from the cycle where signoff's arcs check would see the same order:
* A to Y in cycle 3 (B already high), B to Y in cycle 2, A_N to Y_N in cycle 3 (B_N low),
* B_N to Y_N in cycle 2, both true inputs together in cycle 1.
* stagger_b delays B and stagger_b_n advances B_N in cycle 1. Both are zero on the cell.

* calibration parts
* The calibration pass drives the same sources and measures with the same statements as the
* cell passes, into ideal parts whose answers are closed forms. Y is an RC stage fed by a step
* that rises once CLK, A (through a 15 ps delay line) and B are high. Y_N is a slower RC stage
* fed by a step that rises once CLK and either A_N (through 25 ps) or B_N (through 5 ps) are
* high. Both steps take CLK at a quarter of VDD, so a CLK edge reaches them 12.5 ps early when
* it rises and 12.5 ps late when it falls. The wiring view is a network of known capacitors.
* A figure more than 2% from its closed form stops the run.
let resistance_true = 10k
let resistance_false = 13k
let capacitance = 10f
let delay_a = 15p
let delay_a_n = 25p
let delay_b_n = 5p
let calibration_stagger_b = 40p
let calibration_stagger_b_n = 30p
let edge = 50p

* probe ramp for the wiring capacitance, 1 V a ns from 0 to 1 ns
let probe_slope = 1e9
set suffix = expected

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
  let vmid = supply / 2
  let clock_threshold = supply / 4
  strcmp calibrating "$pass" "calibration"
  if $calibrating = 0
    let stagger_b = calibration_stagger_b
    let stagger_b_n = calibration_stagger_b_n
  else
    let stagger_b = 0
    let stagger_b_n = 0
  end
  let b_first = 2.1n + stagger_b
  let b_first_top = b_first + edge
  let b_n_first = 2.4n - stagger_b_n
  let b_n_first_top = b_n_first + edge
  setcs netlist = $work/tel_and2_rails_$pass

* The flags are read from a netlist of their own, because sourcing a netlist that includes a
* missing file ends ngspice before the bench can say what is missing.
  if $calibrating ne 0
    let found_ports = 0
    let extra_ports = 0
    let unknown_net = 0
    echo "* flags" > $work/flags.spice
    echo ".include $found" >> $work/flags.spice
    echo "rflags flags 0 1" >> $work/flags.spice
    echo ".end" >> $work/flags.spice
    source $work/flags.spice
    if found_ports = 0 | extra_ports = 1
      echo "$extracted holds no TEL_AND2 with the schematic's ports; run signoff extract first"
      quit 1
    end
    if unknown_net = 1
      echo "$extracted has a capacitor on a net that the schematic does not name"
      quit 1
    end
  end

  echo "* tel_and2 rails $pass" > $netlist
  if $calibrating = 0
    echo "tline_a a 0 a_late 0 z0=50 td=$&delay_a" >> $netlist
    echo "rline_a a_late 0 50" >> $netlist
    echo "tline_a_n a_n 0 a_n_late 0 z0=50 td=$&delay_a_n" >> $netlist
    echo "rline_a_n a_n_late 0 50" >> $netlist
    echo "tline_b_n b_n 0 b_n_late 0 z0=50 td=$&delay_b_n" >> $netlist
    echo "rline_b_n b_n_late 0 50" >> $netlist
    echo "btrue step_true 0 v = $&supply * u(v(clk) - $&clock_threshold) * u(v(a_late) - $&vmid) * u(v(b) - $&vmid)" >> $netlist
    echo "bfalse step_false 0 v = $&supply * u(v(clk) - $&clock_threshold) * (1 - (1 - u(v(a_n_late) - $&vmid)) * (1 - u(v(b_n_late) - $&vmid)))" >> $netlist
    echo "rtrue step_true y $&resistance_true" >> $netlist
    echo "rfalse step_false y_n $&resistance_false" >> $netlist
    echo "cy y 0 $&capacitance" >> $netlist
    echo "cy_n y_n 0 $&capacitance" >> $netlist
    echo ".subckt TEL_AND2_WIRING A A_N B B_N CLK Y Y_N VDD VSS dyn dyn_n mid foot foot_a_n foot_b_n" >> $netlist
    echo "c1 dyn VSS 1.5f" >> $netlist
    echo "c2 dyn Y 0.5f" >> $netlist
    echo "c3 dyn_n VDD 1.2f" >> $netlist
    echo "c4 Y VSS 0.8f" >> $netlist
    echo "c5 Y_N A 0.9f" >> $netlist
    echo "c6 mid foot 2f" >> $netlist
    echo ".ends" >> $netlist
  else
    echo ".lib $corner_lib mos_$process" >> $netlist
    echo ".include $extracted" >> $netlist
    echo ".include $wiring" >> $netlist
    echo ".temp $temperature" >> $netlist
    echo "vdd vdd 0 $&supply" >> $netlist
    echo "xcell a a_n b b_n clk y y_n vdd 0 TEL_AND2" >> $netlist
    echo "cy y 0 5f" >> $netlist
    echo "cy_n y_n 0 5f" >> $netlist
  end
  echo ".include $found" >> $netlist

* sources
  echo "vclk clk 0 pwl(0 0 2n 0 2.05n $&supply 4n $&supply 4.05n 0 6n 0 6.05n $&supply 8n $&supply 8.05n 0" >> $netlist
  echo "+ 10n 0 10.05n $&supply 12n $&supply 12.05n 0 14n 0 14.05n $&supply 16n $&supply 16.05n 0 18n 0 18.05n $&supply 20n $&supply 20.05n 0)" >> $netlist
  echo "va a 0 pwl(0 0 2.1n 0 2.15n $&supply 4.1n $&supply 4.15n 0 6.1n 0 6.15n $&supply 8.1n $&supply 8.15n 0" >> $netlist
  echo "+ 10.4n 0 10.45n $&supply 12.1n $&supply 12.15n 0 14.4n 0 14.45n $&supply 16.1n $&supply 16.15n 0 17n 0 17.05n $&supply 20.1n $&supply 20.15n 0)" >> $netlist
  echo "vb b 0 pwl(0 0 $&b_first 0 $&b_first_top $&supply 4.1n $&supply 4.15n 0 6.4n 0 6.45n $&supply 8.1n $&supply 8.15n 0" >> $netlist
  echo "+ 10.1n 0 10.15n $&supply 12.1n $&supply 12.15n 0 14.4n 0 14.45n $&supply 16.1n $&supply 16.15n 0 17n 0 17.05n $&supply 20.1n $&supply 20.15n 0)" >> $netlist
  echo "va_n a_n 0 pwl(0 0 2.4n 0 2.45n $&supply 4.1n $&supply 4.15n 0 6.4n 0 6.45n $&supply 8.1n $&supply 8.15n 0" >> $netlist
  echo "+ 10.1n 0 10.15n $&supply 12.1n $&supply 12.15n 0 14.1n 0 14.15n $&supply 16.1n $&supply 16.15n 0 17n 0 17.05n $&supply 20.1n $&supply 20.15n 0)" >> $netlist
  echo "vb_n b_n 0 pwl(0 0 $&b_n_first 0 $&b_n_first_top $&supply 4.1n $&supply 4.15n 0 6.1n 0 6.15n $&supply 8.1n $&supply 8.15n 0" >> $netlist
  echo "+ 10.4n 0 10.45n $&supply 12.1n $&supply 12.15n 0 14.1n 0 14.15n $&supply 16.1n $&supply 16.15n 0)" >> $netlist

* wiring probes, each net ramped with every other net at ground
  echo "vprobe_dyn probe_dyn 0 pwl(0 0 1n 1)" >> $netlist
  echo "vprobe_dyn_n probe_dyn_n 0 pwl(0 0 1n 1)" >> $netlist
  echo "vprobe_y probe_y 0 pwl(0 0 1n 1)" >> $netlist
  echo "vprobe_y_n probe_y_n 0 pwl(0 0 1n 1)" >> $netlist
  echo "xwiring_dyn 0 0 0 0 0 0 0 0 0 probe_dyn 0 0 0 0 0 TEL_AND2_WIRING" >> $netlist
  echo "xwiring_dyn_n 0 0 0 0 0 0 0 0 0 0 probe_dyn_n 0 0 0 0 TEL_AND2_WIRING" >> $netlist
  echo "xwiring_y 0 0 0 0 0 probe_y 0 0 0 0 0 0 0 0 0 TEL_AND2_WIRING" >> $netlist
  echo "xwiring_y_n 0 0 0 0 0 0 probe_y_n 0 0 0 0 0 0 0 0 TEL_AND2_WIRING" >> $netlist
  echo ".end" >> $netlist

  source $netlist

  tran 1p 21n

* Vectors made after a tran stay in its plot, so the levels are made again here. The supply
* is not called vdd, which names a node of the cell passes.
  let vmid = supply / 2
  set delays = ( ab_to_y a_n_b_n_to_y_n b_to_y b_n_to_y_n a_to_y a_n_to_y_n clk_to_y clk_to_y_n clk_fall_to_y clk_fall_to_y_n )
  set times = ( y_1 y_n_1 y_2 y_n_2 y_3 y_n_3 y_4 y_n_4 )
  set currents = ( current_dyn current_dyn_n current_y current_y_n )
  foreach name $delays $times $currents
    let $name = -999
  end

* An empty window gives avg a silent zero, so nothing is measured unless the run reached its end.
  let finish = time[length(time) - 1]
  if finish > 20.9n
    meas tran ab_to_y trig v(a) val=$&vmid rise=1 targ v(y) val=$&vmid rise=1
    meas tran a_n_b_n_to_y_n trig v(a_n) val=$&vmid rise=1 targ v(y_n) val=$&vmid rise=1
    meas tran b_to_y trig v(b) val=$&vmid rise=2 targ v(y) val=$&vmid rise=2
    meas tran b_n_to_y_n trig v(b_n) val=$&vmid rise=2 targ v(y_n) val=$&vmid rise=2
    meas tran a_to_y trig v(a) val=$&vmid rise=3 targ v(y) val=$&vmid rise=3
    meas tran a_n_to_y_n trig v(a_n) val=$&vmid rise=3 targ v(y_n) val=$&vmid rise=3
    meas tran clk_to_y trig v(clk) val=$&vmid rise=5 targ v(y) val=$&vmid rise=5
    meas tran clk_to_y_n trig v(clk) val=$&vmid rise=5 targ v(y_n) val=$&vmid rise=5
    meas tran clk_fall_to_y trig v(clk) val=$&vmid fall=5 targ v(y) val=$&vmid fall=5
    meas tran clk_fall_to_y_n trig v(clk) val=$&vmid fall=5 targ v(y_n) val=$&vmid fall=5
    meas tran y_1 when v(y)=$&vmid rise=1
    meas tran y_n_1 when v(y_n)=$&vmid rise=1
    meas tran y_2 when v(y)=$&vmid rise=2
    meas tran y_n_2 when v(y_n)=$&vmid rise=2
    meas tran y_3 when v(y)=$&vmid rise=3
    meas tran y_n_3 when v(y_n)=$&vmid rise=3
    meas tran y_4 when v(y)=$&vmid rise=4
    meas tran y_n_4 when v(y_n)=$&vmid rise=4
    meas tran current_dyn avg i(vprobe_dyn) from=0.2n to=0.9n
    meas tran current_dyn_n avg i(vprobe_dyn_n) from=0.2n to=0.9n
    meas tran current_y avg i(vprobe_y) from=0.2n to=0.9n
    meas tran current_y_n avg i(vprobe_y_n) from=0.2n to=0.9n
  end

* A measurement that found no crossing stops the run.
  foreach name $delays $times $currents
    let figure = $name
    if figure = -999
      echo $pass$separator$name found no crossing
      quit 1
    end
  end

* figures in ps, percent and fF
* The output delta is the late rail's crossing less the asserted rail's, for a 300 ps delta in.
  let true_minus_false_a_ps = (a_to_y - a_n_to_y_n) * 1e12
  let true_minus_false_b_ps = (b_to_y - b_n_to_y_n) * 1e12
  let simultaneous_penalty_percent = 100 * (ab_to_y - a_to_y) / a_to_y
  let delta_out_value11_ps = (y_n_1 - y_1) * 1e12
  let delta_out_value10_ps = (y_2 - y_n_2) * 1e12
  let delta_out_value01_ps = (y_3 - y_n_3) * 1e12
  let delta_out_value00_ps = (y_4 - y_n_4) * 1e12
  let wiring_dyn_ff = -current_dyn / probe_slope * 1e15
  let wiring_dyn_n_ff = -current_dyn_n / probe_slope * 1e15
  let wiring_y_ff = -current_y / probe_slope * 1e15
  let wiring_y_n_ff = -current_y_n / probe_slope * 1e15
  let wiring_dyn_minus_dyn_n_ff = wiring_dyn_ff - wiring_dyn_n_ff
  let wiring_y_minus_y_n_ff = wiring_y_ff - wiring_y_n_ff
  set unit = ps
  foreach name $delays
    let $name$separator$unit = $name * 1e12
  end
  set figures = ( ab_to_y_ps a_n_b_n_to_y_n_ps b_to_y_ps b_n_to_y_n_ps a_to_y_ps a_n_to_y_n_ps clk_to_y_ps clk_to_y_n_ps clk_fall_to_y_ps clk_fall_to_y_n_ps true_minus_false_a_ps true_minus_false_b_ps simultaneous_penalty_percent delta_out_value11_ps delta_out_value10_ps delta_out_value01_ps delta_out_value00_ps wiring_dyn_ff wiring_dyn_n_ff wiring_dyn_minus_dyn_n_ff wiring_y_ff wiring_y_n_ff wiring_y_minus_y_n_ff )

  if $calibrating = 0
* closed forms
    let true_ps = resistance_true * capacitance * ln(2) * 1e12
    let false_ps = resistance_false * capacitance * ln(2) * 1e12
    let a_ps = delay_a * 1e12
    let a_n_ps = delay_a_n * 1e12
    let b_n_ps = delay_b_n * 1e12
    let stagger_b_ps = stagger_b * 1e12
    let stagger_b_n_ps = stagger_b_n * 1e12
    let quarter_edge_ps = edge / 4 * 1e12
    let expected_ab_to_y_ps = stagger_b_ps + true_ps
    let expected_a_n_b_n_to_y_n_ps = b_n_ps - stagger_b_n_ps + false_ps
    let expected_b_to_y_ps = true_ps
    let expected_b_n_to_y_n_ps = b_n_ps + false_ps
    let expected_a_to_y_ps = a_ps + true_ps
    let expected_a_n_to_y_n_ps = a_n_ps + false_ps
    let expected_clk_to_y_ps = true_ps - quarter_edge_ps
    let expected_clk_to_y_n_ps = false_ps - quarter_edge_ps
    let expected_clk_fall_to_y_ps = true_ps + quarter_edge_ps
    let expected_clk_fall_to_y_n_ps = false_ps + quarter_edge_ps
    let expected_true_minus_false_a_ps = expected_a_to_y_ps - expected_a_n_to_y_n_ps
    let expected_true_minus_false_b_ps = expected_b_to_y_ps - expected_b_n_to_y_n_ps
    let expected_simultaneous_penalty_percent = 100 * (stagger_b_ps - a_ps) / (a_ps + true_ps)
    let expected_delta_out_value11_ps = 300 - stagger_b_n_ps + b_n_ps + false_ps - stagger_b_ps - true_ps
    let expected_delta_out_value10_ps = 300 + true_ps - b_n_ps - false_ps
    let expected_delta_out_value01_ps = 300 + a_ps + true_ps - a_n_ps - false_ps
    let expected_delta_out_value00_ps = 300 + a_ps + true_ps - b_n_ps - false_ps
    let expected_wiring_dyn_ff = 2.0
    let expected_wiring_dyn_n_ff = 1.2
    let expected_wiring_dyn_minus_dyn_n_ff = 0.8
    let expected_wiring_y_ff = 1.3
    let expected_wiring_y_n_ff = 0.9
    let expected_wiring_y_minus_y_n_ff = 0.4

    foreach name $figures
      let figure = $name
      let expected = expected_$name
      echo calibration_$name = $&figure
      echo calibration_$name$separator$suffix = $&expected
      if abs(figure - expected) > 0.02 * abs(expected)
        echo calibration_$name is more than 2 percent from its closed form
        set failed
      end
    end
    if $?failed
      quit 1
    end
  else
    foreach name $figures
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
