* tia_block: transimpedance stage on its own, with the photodiode
.include fixtures.spice

* supplies
Vamp vdd_amp 0 {vdd}
Vbench vdd_bench 0 {vdd}

* bias references, 5 uA into a P unit and an N unit
Ibp vbp 0 5u
XMbp vbp vbp vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Ibn vdd_bench vbn 5u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down at 80 us
Vsleep sleep 0 DC 0 PWL(0 0 80u 0 80.01u {vdd})
Vwake wake 0 DC {vdd} PWL(0 {vdd} 80u {vdd} 80.01u 0)

* photodiode with 1 uA from 40 us, and the reference
Xpd pd photodiode
Iph pd 0 DC 0 AC 0 PWL(0 0 40u 0 41u 1u)
Xref vref reference

* range 0: both range pins low through 1 kOhm
Vrange range_low 0 0
Rrange0 range_low rng0 1k
Rrange1 range_low rng1 1k

* transimpedance stage, out_amp input and wire as 1.2 pF
Xamp vdd_amp 0 vref pd amp_out vbp vbn sleep wake rng0 rng1 tia_opamp
Xfeedback pd tia_out vdd_amp 0 vref rng0 rng1 tia_feedback
Cload tia_out 0 1.2p

* Tian probe between the op-amp and its loads
Vprobe tia_out amp_out DC 0 AC 0
Iprobe 0 tia_out DC 0 AC 0

* second feedback network, alone, for the Rf noise check
Xrf_check rf_node 0 vdd_bench 0 0 rng0 rng1 tia_feedback
Irf_check 0 rf_node DC 1u AC 0

Btemp kelvin 0 V=temper+273.15

.options sparse num_threads=1

* start values (Benches, section res_xhigh_po)
.nodeset v(pd)=0.3 v(tia_out)=0.4

.control

* offset, gain, supply current and hold
tran 20n 130u
meas tran tia_zero avg v(tia_out) from=36u to=38u
meas tran ref_zero avg v(vref) from=36u to=38u
meas tran tia_full avg v(tia_out) from=76u to=78u
meas tran idd_active avg i(Vamp) from=36u to=38u
meas tran idd_off avg i(Vamp) from=110u to=128u
meas tran pd_hold avg v(pd) from=120u to=128u
meas tran ref_hold avg v(vref) from=120u to=128u
let offset_mv = 1e3*(tia_zero - ref_zero)
let gain_kohm = 1e-3*(tia_full - tia_zero)/1e-6
let idd_ua = -1e6*idd_active
let idd_sleep_na = -1e9*idd_off
let hold_pd_mv = 1e3*(pd_hold - ref_hold)
echo "offset_mv = $&offset_mv"
echo "gain_kohm = $&gain_kohm"
echo "idd_ua = $&idd_ua"
echo "idd_sleep_na = $&idd_sleep_na"
echo "hold_pd_mv = $&hold_pd_mv"

* transimpedance and bandwidth
alter Iph acmag=1
ac dec 50 10 100meg
let zt_dbohm = 0
meas ac zt_dbohm find vdb(tia_out) at=1k
let bw_level = zt_dbohm - 3
let bw_hz = 0
meas ac bw_hz when vdb(tia_out)=$&bw_level fall=1
let bw_khz = bw_hz/1e3
echo "zt_dbohm = $&zt_dbohm"
echo "bw_khz = $&bw_khz"
alter Iph acmag=0

* loop gain at 0 and 1 uA
set pm_low = 1000
set gm_low = 1000
foreach level 0 1
  let photo = $level*1e-6
  alter Iph dc=$&photo
  alter Vprobe acmag=1
  alter Iprobe acmag=0
  ac dec 50 1k 1g
  set voltage_run = $curplot
  alter Vprobe acmag=0
  alter Iprobe acmag=1
  ac dec 50 1k 1g
  let v1 = {$voltage_run}.v(tia_out)
  let i1 = {$voltage_run}.i(Vprobe)
  let loop = -1/(1 - 1/(2*(i1*v(tia_out) - v1*i(Vprobe)) + v1 + i(Vprobe)))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let fc = 0
  meas ac fc when loop_db=0 fall=1
  let phase_fc = -180
  meas ac phase_fc find loop_phase at=$&fc
  let pm = 180 + phase_fc
  let past = loop_phase lt -180
  let gm = -vecmax(loop_db*past - 1000*(1 - past))
  echo "pm{$level}_deg = $&pm"
  if $level eq 0
    let fc_mhz = fc/1e6
    echo "fc_mhz = $&fc_mhz"
  end
  let lower = ($pm_low + pm - abs($pm_low - pm))/2
  set pm_low = $&lower
  let lower = ($gm_low + gm - abs($gm_low - gm))/2
  set gm_low = $&lower
end
echo "pm_deg = $pm_low"
echo "gm_db = $gm_low"
alter Iph dc=0
alter Iprobe acmag=0

* Rf noise against 4kT/Rf
op
let rf_kohm = 1e-3*v(rf_node)/1e-6
let rf_kt_fa = 1e15*sqrt(4*1.380649e-23*v(kelvin)/(1e3*rf_kohm))
echo "rf_kohm = $&rf_kohm"
echo "rf_kt_fa = $&rf_kt_fa"
set rf_kt = $&rf_kt_fa
alter Irf_check acmag=1
noise v(rf_node) Irf_check dec 10 100 1k
setplot previous
let rf_noise_fa = 1e15*inoise_spectrum[0]
echo "rf_noise_fa = $&rf_noise_fa"
set rf_noise = $&rf_noise_fa
alter Irf_check acmag=0

* input noise, 10 Hz to 40 kHz
alter Iph acmag=1
noise v(tia_out) Iph dec 50 10 40k
setplot previous
let power = integ(inoise_spectrum^2)
let in_sim_pa = 1e12*sqrt(power[length(power) - 1])
echo "in_sim_pa = $&in_sim_pa"

* the part of 4kT/Rf that the silent Rf lacks, over the same band
let rf_missing = 1e-30*($rf_kt^2 - $rf_noise^2)
let in_rms_pa = 1e12*sqrt(power[length(power) - 1] + rf_missing*(40e3 - 10))
echo "in_rms_pa = $&in_rms_pa"
.endc
.end
