* out_amp block bench: gain, loop margins, supply, power-down hold, THD
.include fixtures.spice

* supplies
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}

* bias references, pulled to the rails in power-down as the bias block does
XPref vbp vbp vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Ibp vbp 0 5u
Ibn vddr vbn 5u
Sbp vddr vbp sleep_late 0 rail_switch
Sbn vbn 0 sleep_late 0 rail_switch
.model rail_switch sw vt=0.8 vh=0 ron=1 roff=1e12

* power-down control, asserted from 20 us to 100 us in the transient
Vsleep sleep_late 0 PULSE(0 {vdd} 20u 10n 10n 80u 1)
Vwake wake_late 0 PULSE({vdd} 0 20u 10n 10n 80u 1)

* input through the TIA output resistance
Vin source 0 DC 0.3 AC 0
Vsine inp_source source SIN(0 0 1k)
Rin inp_source inp 100
Xref vref reference
Xload out adc_load

* amplifier with both loop probes, shorts unless driven
XDUT vdd 0 inp inn fb out cm vref vbp vbn sleep_late wake_late out_amp
Vouter inn outer_return DC 0 AC 0
Iouter 0 inn DC 0 AC 0
Vinner cm out DC 0 AC 0
Iinner 0 cm DC 0 AC 0

* The outer loop stays closed at DC but is opened for AC while the inner loop
* is measured, because without Cm the outer loop alone is unstable and the
* inner reading would then carry its right-half-plane poles.
Lopen outer_return fb 1p
Cground inn 0 1e-18

* start values for the Newton operating point of the inner-loop runs, copied
* from the transient operating point of the same input level
* The wake-up latch has two states, so its nodes are copied as well.
.param start_fb=0 start_out=0 start_inn=0 start_cm=0 start_n1=0 start_n2=0
+ start_n3=0 start_boost=0 start_mirror=0 start_fold_p=0 start_fold_n=0
+ start_tail=0 start_r1_mid=0 start_arm=0 start_arm_n=0 start_kick_mid=0
+ start_sink_diode=0 start_ra_top=0
.nodeset v(fb)={start_fb} v(out)={start_out} v(inn)={start_inn} v(cm)={start_cm}
+ v(xdut.n1)={start_n1} v(xdut.n2)={start_n2} v(xdut.n3)={start_n3}
+ v(xdut.boost)={start_boost} v(xdut.mirror)={start_mirror}
+ v(xdut.fold_p)={start_fold_p} v(xdut.fold_n)={start_fold_n}
+ v(xdut.tail)={start_tail} v(xdut.r1_mid)={start_r1_mid}
+ v(xdut.arm)={start_arm} v(xdut.arm_n)={start_arm_n} v(xdut.kick_mid)={start_kick_mid}
+ v(xdut.sink_diode)={start_sink_diode} v(xdut.ra_top)={start_ra_top}

* replicas of the output devices
* They copy the output PMOS and NMOS sizes and sit at the same gate, drain and
* source voltages, so their currents are the quiescent currents without a
* probe inside the block.
Egate_n rep_gate_n 0 xdut.n3 0 1
Egate_p rep_gate_p 0 xdut.n1 0 1
Edrain rep_drain 0 out 0 1
Esupply rep_supply 0 vdd 0 1
Vrep_n rep_drain rep_drain_n 0
Vrep_p rep_drain_p rep_drain 0
XRn rep_drain_n rep_gate_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRp rep_drain_p rep_gate_p rep_supply rep_supply sky130_fd_pr__pfet_01v8 w=40 l=0.5 m=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
.options num_threads=1

* operating points from a 300 us transient (Benches, section res_xhigh_po)
* At ff_passives_high the first point put R1 on the false branch (fb at
* 382 V), so it is tried again with a finer step, as the loop points below
* are, and a point that stays false voids the gain and bandwidth.
set gain_valid = 0
foreach op_step 1u 0.7u 0.5u
  if $gain_valid = 0
    optran 0 0 0 $op_step 300u 0
    op
    let valid = abs(v(fb) - v(inp)) lt 0.01
    set gain_valid = "$&valid"
  end
end
if $gain_valid = 0
  echo "out_block: no true operating point for the gain"
  quit 1
end

* closed-loop gain at out = vref
alter Vin acmag=1
ac dec 20 10 100meg
let gain_vec = mag((v(out) - v(vref)) / (v(inp) - v(vref)))
let gain_db = db(gain_vec)
meas ac gain find gain_vec at=1k > /dev/null
meas ac gain_1k_db find gain_db at=1k > /dev/null
let bw_level = gain_1k_db - 3
meas ac bw when gain_db=$&bw_level fall=1 > /dev/null
let bw_khz = bw / 1k
set gain = "$&gain"
set bw_khz = "$&bw_khz"
alter Vin acmag=0

* loop gains at out near 0.3 V (point 0) and near 1.3 V (point 1)
set levels = ( 0.3 0.55 )
set start_nodes = ( fb out inn cm xdut.n1 xdut.n2 xdut.n3 xdut.boost xdut.mirror xdut.fold_p xdut.fold_n xdut.tail xdut.r1_mid xdut.arm xdut.arm_n xdut.kick_mid xdut.sink_diode xdut.ra_top )
set start_params = ( start_fb start_out start_inn start_cm start_n1 start_n2 start_n3 start_boost start_mirror start_fold_p start_fold_n start_tail start_r1_mid start_arm start_arm_n start_kick_mid start_sink_diode start_ra_top )
set probe_v = ( vouter vinner )
set probe_i = ( iouter iinner )
set probe_x = ( inn cm )
set loops = ( outer inner )
set pm_deg = 360
set gm_db = 1000
foreach point 1 2
  foreach loop 1 2
    set vname = $probe_v[$loop]
    set iname = $probe_i[$loop]
    set xname = $probe_x[$loop]
    let tag_point = $point - 1
    set tag = {$loops[$loop]}{$&tag_point}

    * inner loop: copy the transient operating point into the start values,
    * then open the outer loop for AC and solve by Newton from there
    if $loop = 2
      alter Vin dc=$levels[$point]
      op
      let index = 1
      while index le 18
        set node = $start_nodes[$&index]
        set param = $start_params[$&index]
        let value = v($node)
        alterparam $param = $&value
        let index = index + 1
      end
      reset
      optran 1 0 0 1u 300u 0
      alter Lopen = 1e9
      alter Cground = 1
    end
    alter Vin dc=$levels[$point]

    * A false closed-loop operating point is tried again with a finer
    * transient step, and one that stays false voids both margins.
    set op_valid = 0
    set op_steps = ( 1u 0.7u 0.5u )
    if $loop = 2
      set op_steps = ( 1u )
    end
    foreach op_step $op_steps
      if $op_valid = 0
        if $loop = 1
          optran 0 0 0 $op_step 300u 0
        end
        op
        let valid = abs(v(fb) - v(inp)) lt 0.01
        set op_valid = "$&valid"
      end
    end

    * Tian's two injections
    alter $vname acmag=1
    ac dec 40 10 1g
    set run1 = $curplot
    alter $vname acmag=0
    alter $iname acmag=1
    ac dec 40 10 1g
    alter $iname acmag=0
    let v1 = {$run1}.v($xname)
    let i1 = {$run1}.i($vname)
    let v2 = v($xname)
    let i2 = i($vname)
    let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    let loop_db = db(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)

    * phase margin at the last fall through 0 dB, gain margin at the
    * highest loop gain where the phase is past -180 degrees
    meas ac crossover when loop_db=0 fall=last > /dev/null
    meas ac phase_at_crossover find loop_phase at=$&crossover > /dev/null
    let margin = (180 + phase_at_crossover) * $op_valid
    let past_180 = loop_phase le -180
    if mean(past_180) gt 0
      let gain_margin = -vecmax(loop_db * past_180 - 1000 * (1 - past_180))
    else
      let gain_margin = -loop_db[length(loop_db) - 1]
    end
    let gain_margin = gain_margin * $op_valid
    let crossover_khz = crossover / 1k
    echo "pm_{$tag}_deg = $&margin"
    echo "gm_{$tag}_db = $&gain_margin"
    echo "fc_{$tag}_khz = $&crossover_khz"
    let lowest = $pm_deg
    if margin lt lowest
      set pm_deg = "$&margin"
    end
    let lowest = $gm_db
    if gain_margin lt lowest
      set gm_db = "$&gain_margin"
    end

    * back to the closed loop, transient operating points and no start values
    if $loop = 2
      let index = 1
      while index le 18
        set param = $start_params[$&index]
        alterparam $param = 0
        let index = index + 1
      end
      reset
      optran 0 0 0 1u 300u 0
    end
  end
end

* active, power-down at 20 us, wake-up at 100 us, from a true point again
set tran_valid = 0
foreach op_step 1u 0.7u 0.5u
  if $tran_valid = 0
    optran 0 0 0 $op_step 300u 0
    op
    let valid = abs(v(fb) - v(inp)) lt 0.01
    set tran_valid = "$&valid"
  end
end
if $tran_valid = 0
  echo "out_block: no true operating point for the transient"
  quit 1
end
tran 0.1u 130u 0 20n
let out_error = v(out) - v(vref)
let supply = -i(Vdd)
meas tran offset avg out_error from=15u to=19u > /dev/null
meas tran idd avg supply from=15u to=19u > /dev/null
meas tran iout_q avg i(Vrep_n) from=15u to=19u > /dev/null
meas tran ipmos_q avg i(Vrep_p) from=15u to=19u > /dev/null
meas tran hold avg out_error from=95u to=100u > /dev/null
meas tran idd_pd avg supply from=95u to=100u > /dev/null
let offset_mv = offset * 1000
let idd_ua = idd * 1e6
let iout_q_ua = iout_q * 1e6
let ipmos_q_ua = ipmos_q * 1e6
let hold_mv = abs(hold) * 1000
let idd_pd_na = idd_pd * 1e9

* wake-up at out = vref: extremes and settling to 3 mV
meas tran wake_low min out_error from=100u to=110u > /dev/null
meas tran wake_high max out_error from=100u to=110u > /dev/null
meas tran wake_final avg out_error from=125u to=130u > /dev/null
let awake = time ge 100.01u
let outside = awake * (abs(out_error - wake_final) gt 3m)
let wake_settle = vecmax(time * outside) - 100.01u
let wake_low_mv = wake_low * 1000
let wake_high_mv = wake_high * 1000
let wake_settle_us = wake_settle * 1e6
set wake_low_mv = "$&wake_low_mv"
set wake_high_mv = "$&wake_high_mv"
set wake_settle_us = "$&wake_settle_us"
set offset_mv = "$&offset_mv"
set idd_ua = "$&idd_ua"
set iout_q_ua = "$&iout_q_ua"
set ipmos_q_ua = "$&ipmos_q_ua"
set hold_mv = "$&hold_mv"
set idd_pd_na = "$&idd_pd_na"

* THD at 1.62 V, out from 0.3 to 1.3 V
alter Vdd dc=1.62
alter Vddr dc=1.62
alter @Vsleep[pulse] = [ 0 1.62 1 10n 10n 1 2 ]
alter @Vwake[pulse] = [ 1.62 0 1 10n 10n 1 2 ]
alter Vin dc=0.425
alter @Vsine[sin] = [ 0 0.125 1k ]
tran 1u 4m 0 1u
linearize v(out)

* Fourier sums over the last whole period, 1000 samples of 1 us
let samples = 1000
let last = length(time) - 1
let first = length(time) - samples
let period_time = time[first, last]
let period_out = v(out)[first, last]
let angle = 2 * pi * 1k * period_time
let fundamental = 2 * sqrt(mean(period_out * cos(angle))^2 + mean(period_out * sin(angle))^2)
let harmonic_power = 0
let order = 2
while order le 9
  let harmonic = 2 * sqrt(mean(period_out * cos(order * angle))^2 + mean(period_out * sin(order * angle))^2)
  let harmonic_power = harmonic_power + harmonic^2
  let order = order + 1
end
let thd = 10 * log10(harmonic_power) - 20 * log10(fundamental)

echo "gain = $gain"
echo "bw_khz = $bw_khz"
echo "offset_mv = $offset_mv"
echo "pm_deg = $pm_deg"
echo "gm_db = $gm_db"
echo "idd_ua = $idd_ua"
echo "iout_q_ua = $iout_q_ua"
echo "ipmos_q_ua = $ipmos_q_ua"
echo "hold_mv = $hold_mv"
echo "idd_pd_na = $idd_pd_na"
echo "wake_low_mv = $wake_low_mv"
echo "wake_high_mv = $wake_high_mv"
echo "wake_settle_us = $wake_settle_us"
echo "thd_dbc = $&thd"
.endc
.end
