* ldo_pm: ilft_ldo loop gain and phase margin
* ----------------------------------------------------------------------------
* ldo_pm.sp   regulator loop gain, phase and gain margin
* ----------------------------------------------------------------------------

.param iload=30m

* supply, reference and bias
VSUP   vsup     0     {vdd}
RSUP   vsup     vin   0.1
VREFS  vref_src 0     {vref}
RREF   vref_src vref  1k
IBIAS  ib       0     20u

* regulator, core capacitance and load
XDUT   vin vcore vref ib 0 ilft_ldo
XCCORE vcore 0 cap_cmim w=57.7u l=57.7u m=4
ILOAD  vcore 0  {iload}

* Loop break at the top of the divider. A floating current source across RT
* equals a voltage source in series with it, at the VCORE end, where the
* driving impedance (the output node) is far below the divider's. RT, RB1 and
* RG are equal units and the gate draws no current, so RT's drop is
* (fb - fb1) + (fb - fbg) and the injected side of the break sits at
* 3 fb - fb1 - fbg.
IINJ   vcore xdut.fb  dc 0 ac 1

.control
set num_threads=1
op
let vcore_v = v(vcore)
print vcore_v

ac dec 50 1 10g
let freq   = real(frequency)
let loop   = -v(vcore)/(3*v(xdut.fb) - v(xdut.fb1) - v(xdut.fbg))
let gain   = db(loop)
let phase  = cph(loop)*180/pi
let points = length(gain)

* the loop gain for the datasheet plot
set wr_singlescale
wrdata loop_gain.txt gain phase

* first fall through 0 dB
let ugf    = 0
let at_ugf = 0
let index  = 1
while index lt points
  if (gain[index] lt 0) and (gain[index-1] ge 0)
    let share  = gain[index-1]/(gain[index-1] - gain[index])
    let ugf    = freq[index-1] + share*(freq[index] - freq[index-1])
    let at_ugf = phase[index-1] + share*(phase[index] - phase[index-1])
    break
  end
  let index = index + 1
end

* first fall through -180 degrees
let f180   = 0
let at_180 = 0
let index  = 1
while index lt points
  if (phase[index] lt -180) and (phase[index-1] ge -180)
    let share  = (phase[index-1] + 180)/(phase[index-1] - phase[index])
    let f180   = freq[index-1] + share*(freq[index] - freq[index-1])
    let at_180 = gain[index-1] + share*(gain[index] - gain[index-1])
    break
  end
  let index = index + 1
end

* figures, printed only where the crossing exists
if ugf gt 0
  let pm_deg  = 180 + at_ugf
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
else
  echo "ldo_pm: the loop gain never falls through 0 dB"
end
if f180 gt 0
  let gm_db = -at_180
  print gm_db
else
  echo "ldo_pm: the phase stays above -180 degrees up to 10 GHz"
end
.endc

.end
