bias loop gain of the constant-gm core and of the PTAT core
* Tian's method at the zero-volt probes of the bias. Each probe joins a PMOS diode (the
* driving side) to the gate line of its mirror outputs (the driven side), so every path
* of that loop crosses it while the diode itself stays closed. Two ac runs per loop: a
* series voltage injection in the probe, then a current injection into the gate line.

Vdd vdda 0 {vdd}
X1 vdda 0 vbias vcas bias
.nodeset v(x1.n1)=0.85 v(x1.g2)=0.45 v(x1.vtg)=1.07 v(vbias)=0.65 v(vcas)=1.3 v(x1.x)=0 v(x1.x2)=0

* FIFTEEN COMPARATOR TAILS
Vcs cs 0 0.2
XT1 cs vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=336 mult=336 ad=0.58 as=0.58 pd=4.29 ps=4.29 ; twelve of the thirteen 112 um tails
XTE cs vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=48 mult=48 ad=0.58 as=0.58 pd=4.29 ps=4.29 ; the two 96 um tails of the outermost comparators
Vmeas csm 0 0.2
XTM csm vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=28 mult=28 ad=0.58 as=0.58 pd=4.29 ps=4.29 ; the thirteenth, measured

* SIXTY GATES ON VCAS
Vch ch 0 0.8
XCAS ch vcas ch 0 sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.189 as=0.283 pd=1.59 ps=2.24 m=120 mult=120 ; four 1.3 um fingers each
XCLAMP vdda vcas vdda 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30 mult=30

* CURRENT INJECTION
Igm 0 x1.pg dc 0 ac 0
Iptat 0 x1.pg2 dc 0 ac 0

.control
set num_threads=1
op
let tail_ua = -i(Vmeas) * 1e6
if tail_ua gt 12.5
  echo "tail_ua = $&tail_ua"
else
  echo "bias_loop: the bias is not in its working state, tail current $&tail_ua uA"
  quit 1
end

* constant-gm core: voltage injection, then current injection
alter v.x1.vloop_gm acmag=1
ac dec 20 1 10g
alter v.x1.vloop_gm acmag=0
alter igm acmag=1
ac dec 20 1 10g
alter igm acmag=0

* PTAT core
alter v.x1.vloop_ptat acmag=1
ac dec 20 1 10g
alter v.x1.vloop_ptat acmag=0
alter iptat acmag=1
ac dec 20 1 10g

* LOOP GAINS
* Tv = v(driving side) / v(driven side), Ti = i(driving to driven) / i(into driven side).
* The return ratio is (Tv Ti - 1) / (Tv + Ti - 2), and the loop gain is its negative, so
* negative feedback shows a positive loop gain at low frequency.
let tv = ac1.v(x1.pd) / ac1.v(x1.pg)
let ilr = -ac2.i(v.x1.vloop_gm)
let ti = ilr / (ilr + 1)
let gm_loop = -(tv * ti - 1) / (tv + ti - 2)
let tv = ac3.v(x1.pd2) / ac3.v(x1.pg2)
let ilr = -ac4.i(v.x1.vloop_ptat)
let ti = ilr / (ilr + 1)
let ptat_loop = -(tv * ti - 1) / (tv + ti - 2)

* MARGINS
* The first fall of |loop gain| through unity gives the margin, 180 plus the phase there.
* A loop whose gain stays below unity at every frequency cannot ring: it prints a margin
* of 180 degrees and a unity-gain frequency of 0. A positive-feedback loop with a gain
* above unity at low frequency has a second operating point and prints a margin of 0.
let npts = length(frequency)
let worst = 180
let checked = 0
foreach loop gm_loop ptat_loop
  let gain = $loop
  let mag = abs(gain)
  let phase = cph(gain) * 180 / pi
  let margin = 180
  let unity = 0
  let k = 1
  while k lt npts
    if (mag[k - 1] ge 1) and (mag[k] lt 1)
      let w = (mag[k - 1] - 1) / (mag[k - 1] - mag[k])
      let unity = exp(ln(frequency[k - 1]) + w * (ln(frequency[k]) - ln(frequency[k - 1])))
      let at = phase[k - 1] + w * (phase[k] - phase[k - 1])
      let margin = 180 + at
      let margin = margin - 360 * floor(margin / 360)
      break
    end
    let k = k + 1
  end
  if (mag[0] ge 1) and (real(gain[0]) lt 0)
    let margin = 0
  end
  let dc = real(gain[0])
  let peak_db = db(vecmax(mag))
  let unity_hz = real(unity)
  let margin_deg = real(margin)
  if (dc eq dc) and (peak_db eq peak_db)
    let checked = checked + 1
  end
  echo "{$loop}_dc = $&dc"
  echo "{$loop}_peak_db = $&peak_db"
  echo "{$loop}_unity_hz = $&unity_hz"
  echo "{$loop}_margin_deg = $&margin_deg"
  if margin_deg lt worst
    let worst = margin_deg
  end
end

* every loop must have given a finite gain, or the figure stays unprinted
if checked eq 2
  echo "phase_margin_deg = $&worst"
else
  echo "bias_loop: a loop gain is not a number"
end
rusage totalcputime
.endc
.end
