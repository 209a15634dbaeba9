BUGLE noise: input-referred noise current of the summing node at the last decision
.param iin=100.391u vdd=1.8
.include input_replica.spice
.include ../spice/wiring.spice

.include supplies.spice
ven en 0 1
vfast fast 0 0
xinput vsense vref rep en fast input_replica iin={iin}

* trial code on sources, set from the input below
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xdac vdd 0 iref vbn vcn sum b7 b6 b5 b4 b3 b2 b1 b0 0 dac
xbias vdd 0 iref iref vbn vcn ibota bias
xisolation vdd 0 vref rep sum ibota ota ota isolation
xcomparator vdd 0 sum x sum cmp comparator
xwiring 0 sum vbn vcn bugle_wiring
ccmp cmp 0 5f

* zero test current into sum; noise is referred to it
itest 0 sum dc 0 ac 1

* Open in the first noise run. The second run makes it 1 F, which holds the reference drain still
* over the whole band, so the difference between the two runs is the noise that reaches the
* input through the reference drain: the reference unit and its cascode.
chold iref 0 0
vpar_iin par_iin 0 {iin}

.control
set num_threads=1
op
let supply = v(vdd)
set high_level = "$&supply"

* The code of the last decision: the trial code is the input's own code, which leaves half an
* LSB of input above the trial current (code 128 for 100.391 uA, code 249 for 194.922 uA).
let code = floor(v(par_iin) / 781.25e-9)
let remaining = code
foreach bit 7 6 5 4 3 2 1 0
  let weight = 2 ^ $bit
  let level = 0
  if remaining >= weight
    let level = $high_level
    let remaining = remaining - weight
  end
  alter vb$bit dc = $&level
end
echo "code = $&code"

* Noise band: the comparator decides within its flip time, so the band ends at 1 / (2 t_flip).
* t_flip is resolve.flip_us (comparator_resolution, the longest of its four cases) from
* signoff sim signoff/bugle.toml resolve --corner X --samples 0 with the comparator's level shift in:
* 1.597 us at tt (1.8 V), 1.978 us at ss_cold (1.7 V), 1.215 us at ff_hot (1.9 V).
let flip = 1.597e-6
if supply < 1.75
  let flip = 1.978e-6
end
if supply > 1.85
  let flip = 1.215e-6
end
let band = 1 / (2 * flip)
let band_khz = band / 1e3
echo "band_khz = $&band_khz"

* A decade sweep ends on its last point at or below the stop frequency, up to 12 % short of the band
* at 20 points a decade, so the sweep starts just below 100 Hz where the band edge is a point.
let points = ceil(20 * log10(band / 100))
let start = band / 10 ^ (points / 20)
let stop = band * 1.000001
set start = "$&start"
set stop = "$&stop"

* The noise is read at x, where the decision is taken, and not at sum. At a clamp sum sits inside
* the follower loop, which lowers the input impedance by the loop gain, so a source inside the
* comparator would be referred to the input that many times too large. Sources at sum refer alike
* either way.
noise v(x) itest dec 20 $start $stop 1
set open = $curplot
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
echo "The noise figure is an estimate from .noise up to 1/(2 t_flip), since ngspice devices are silent in transient."
print all > contributions.txt

* shares, input-referred, nA rms
* the vbn buffer: follower, its current source and filter, the shifted shunt and its compensation
let vbn_buffer_na = 1e9 * sqrt(inoise_total.m.xbias.xmsf.msky130_fd_pr__nfet_01v8_lvt ^ 2 + "inoise_total.m.xbias.xmsk[0].msky130_fd_pr__nfet_01v8" ^ 2 + "inoise_total.m.xbias.xmsk[1].msky130_fd_pr__nfet_01v8" ^ 2 + inoise_total.m.xbias.xmpf.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xbias.xmls.msky130_fd_pr__nfet_01v8_lvt ^ 2 + inoise_total.m.xbias.xmlk.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmld.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmst.msky130_fd_pr__nfet_01v8 ^ 2 + "inoise_total.m.xbias.xmcs[0].msky130_fd_pr__pfet_01v8" ^ 2 + "inoise_total.m.xbias.xmcs[1].msky130_fd_pr__pfet_01v8" ^ 2 + inoise_total_r.xbias.xrfs.rbody ^ 2 + inoise_total_r.xbias.xrfs.rhead ^ 2 + inoise_total_r.xbias.xrz.rbody ^ 2 + inoise_total_r.xbias.xrz.rhead ^ 2)
let gate_capacitor_na = 1e9 * sqrt("inoise_total.m.xbias.xmcf[0].msky130_fd_pr__nfet_01v8" ^ 2 + "inoise_total.m.xbias.xmcf[1].msky130_fd_pr__nfet_01v8" ^ 2 + "inoise_total.m.xbias.xmcf[2].msky130_fd_pr__nfet_01v8" ^ 2 + "inoise_total.m.xbias.xmcf[3].msky130_fd_pr__nfet_01v8" ^ 2)
* the mirror, the vcn generator and its regulator
let cascode_bias_na = 1e9 * sqrt(inoise_total.m.xbias.xmpb.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xbias.xmnb.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmpc.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xbias.xmcg.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmbg.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmpo.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xbias.xmra.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmrb.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmrt.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmbl.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmla.msky130_fd_pr__pfet_01v8_lvt ^ 2 + inoise_total.m.xbias.xmlb.msky130_fd_pr__pfet_01v8_lvt ^ 2 + inoise_total.m.xbias.xmpp.msky130_fd_pr__pfet_01v8_lvt ^ 2)
let comparator_inverter_na = 1e9 * sqrt(inoise_total.m.xcomparator.xmni.msky130_fd_pr__nfet_01v8_lvt ^ 2 + inoise_total.m.xcomparator.xmpi.msky130_fd_pr__pfet_01v8_lvt ^ 2 + inoise_total.m.xcomparator.xmls.msky130_fd_pr__pfet_01v8_lvt ^ 2)
let comparator_followers_na = 1e9 * sqrt(inoise_total.m.xcomparator.xmfn.msky130_fd_pr__nfet_01v8_lvt ^ 2 + inoise_total.m.xcomparator.xmfp.msky130_fd_pr__pfet_01v8_lvt ^ 2)
let mpc_na = 1e9 * inoise_total.m.xisolation.xmpc.msky130_fd_pr__pfet_01v8_lvt
let ota_na = 1e9 * sqrt(inoise_total.m.xisolation.xm1.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xm2.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmn3.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmn4.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmn5.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmn6.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmn7.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmnb.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmns1.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmns2.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmnt1.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmnt2.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xisolation.xmp1a.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xisolation.xmp1b.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xisolation.xmp2a.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xisolation.xmp2b.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xisolation.xmp3.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xisolation.xmp4.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xisolation.xmp5.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xisolation.xmp6.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xisolation.xmpb1.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xisolation.xmpb2.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xisolation.xmpd.msky130_fd_pr__pfet_01v8 ^ 2)
let bench_replica_na = 1e9 * sqrt(inoise_total.m.xinput.xreplica.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xinput.xmaster.msky130_fd_pr__pfet_01v8 ^ 2)

* the same with the reference drain held
alter chold c = 1
noise v(x) itest dec 20 $start $stop 1
set held = $curplot
let held_total_na = 1e9 * inoise_total
let held_buffer_na = 1e9 * sqrt(inoise_total.m.xbias.xmsf.msky130_fd_pr__nfet_01v8_lvt ^ 2 + "inoise_total.m.xbias.xmsk[0].msky130_fd_pr__nfet_01v8" ^ 2 + "inoise_total.m.xbias.xmsk[1].msky130_fd_pr__nfet_01v8" ^ 2 + inoise_total.m.xbias.xmpf.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xbias.xmls.msky130_fd_pr__nfet_01v8_lvt ^ 2 + inoise_total.m.xbias.xmlk.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmld.msky130_fd_pr__nfet_01v8 ^ 2 + inoise_total.m.xbias.xmst.msky130_fd_pr__nfet_01v8 ^ 2 + "inoise_total.m.xbias.xmcs[0].msky130_fd_pr__pfet_01v8" ^ 2 + "inoise_total.m.xbias.xmcs[1].msky130_fd_pr__pfet_01v8" ^ 2 + inoise_total_r.xbias.xrfs.rbody ^ 2 + inoise_total_r.xbias.xrfs.rhead ^ 2 + inoise_total_r.xbias.xrz.rbody ^ 2 + inoise_total_r.xbias.xrz.rhead ^ 2)
let held_capacitor_na = 1e9 * sqrt("inoise_total.m.xbias.xmcf[0].msky130_fd_pr__nfet_01v8" ^ 2 + "inoise_total.m.xbias.xmcf[1].msky130_fd_pr__nfet_01v8" ^ 2 + "inoise_total.m.xbias.xmcf[2].msky130_fd_pr__nfet_01v8" ^ 2 + "inoise_total.m.xbias.xmcf[3].msky130_fd_pr__nfet_01v8" ^ 2)
setplot $open

* Holding the drain also stops the loop from cancelling the buffer's noise on vbn, so its change is
* taken out of the difference.
let through_drain = in_rms_na ^ 2 - {$held}.held_total_na ^ 2 - (vbn_buffer_na ^ 2 - {$held}.held_buffer_na ^ 2) - (gate_capacitor_na ^ 2 - {$held}.held_capacitor_na ^ 2)
let held_drain_na = {$held}.held_total_na
if through_drain < 0
  let through_drain = 0
end
let reference_unit_na = sqrt(through_drain)
let named = reference_unit_na ^ 2 + vbn_buffer_na ^ 2 + gate_capacitor_na ^ 2 + cascode_bias_na ^ 2 + comparator_inverter_na ^ 2 + comparator_followers_na ^ 2 + mpc_na ^ 2 + ota_na ^ 2 + bench_replica_na ^ 2
let rest = in_rms_na ^ 2 - named
if rest < 0
  let rest = 0
end
let branches_and_others_na = sqrt(rest)
echo "reference_unit_na = $&reference_unit_na"
echo "vbn_buffer_na = $&vbn_buffer_na"
echo "gate_capacitor_na = $&gate_capacitor_na"
echo "cascode_bias_na = $&cascode_bias_na"
echo "comparator_inverter_na = $&comparator_inverter_na"
echo "comparator_followers_na = $&comparator_followers_na"
echo "mpc_na = $&mpc_na"
echo "ota_na = $&ota_na"
echo "bench_replica_na = $&bench_replica_na"
echo "branches_and_others_na = $&branches_and_others_na"
echo "held_drain_na = $&held_drain_na"
.endc
.end
