* margin   Phase margin of the TIA by two methods
* ----------------------------------------------------------------------------
* margin.sp   Tian probe against the closed loop over its ideal
* ----------------------------------------------------------------------------
.param cdut=10p

Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vref vref 0 1.65

* Loop opened by a Tian probe between a (OTA output) and b (feedback side)
Cdut1 in1 vref {cdut}
Xota1 in1 a1 vref vdd vss tia_ota
Xfb1  in1 b1 vss tia_feedback
Vi    b1  a1 dc 0 ac 0
Ii    0   b1 dc 0 ac 0

* Closed loop driven by a current into in
Cdut2 in2 vref {cdut}
Iin   0   in2  dc 0 ac 1
Xdut  in2 out2 vref vdd vss tia

* Feedback network alone, a held at vref and b driven, for the ideal gain
Xfb3  a3  b3 vss tia_feedback
Va3   a3  vref dc 0
Vb3   b3  0    dc 1.65 ac 1

.control
* Voltage injection, with the closed loop and the network alongside
alter @Vi[acmag] = 1
alter @Ii[acmag] = 0
ac dec 100 1 1g
let vb1 = v(b1)
let closed = v(out2)
let ideal = -1 / i(Va3)

* Current injection into b
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 100 1 1g
let i2 = -i(Vi)

* Loop gain by the Tian probe
let sum = i2 + ac1.vb1
let loop = -sum / (1 + sum)
let loop_mag = mag(loop)
let loop_ph = cph(loop) * 180 / pi
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_deg find loop_ph at=ugf_hz

* Loop gain from the closed loop, T = r / (1 - r) with r its share of ideal
let ratio = ac1.closed / ac1.ideal
let back = ratio / (1 - ratio)
let back_mag = mag(back)
let back_ph = cph(back) * 180 / pi
let ratio_db = db(ratio)
meas ac back_ugf_hz when back_mag=1 fall=1
meas ac back_phase_deg find back_ph at=back_ugf_hz
meas ac ratio_peak_db max ratio_db from=1 to=1g

* Direct path from in to out, as a share of the ideal gain at crossover
let direct_share = real(ratio * (1 + loop) - loop)
meas ac direct find direct_share at=ugf_hz

* Figures, with the peak of the closed loop over its ideal gain in dB
let ugf = ugf_hz / 1e6
let pm = 180 + phase_deg
let ugf_closed = back_ugf_hz / 1e6
let pm_closed = 180 + back_phase_deg
let peak_db = ratio_peak_db
echo "ugf = $&ugf"
echo "pm = $&pm"
echo "ugf_closed = $&ugf_closed"
echo "pm_closed = $&pm_closed"
echo "peak_db = $&peak_db"
echo "direct = $&direct"
.endc
.end
