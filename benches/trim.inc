* moltro calibration, .control lines
*
* The calibration logic's sequence on the transistors: a probe trial counts the index ring with
* PEN high; SCODE is the number of slope bounds at or below that count; a coarse check at
* ICODE 48 sets COARSE where the clock runs slow there; pass 1, a SAR on ICODE at that SCODE and
* COARSE; then the nearer to target of the two codes that bracket it, each counted over a long
* window. PEN stays low in every trial but the first, so the index ring is still.
* The deck sets $target (Hz), and $trimtemp where the trim runs at another temperature than the
* corner's, since reset drops an 'option temp'. $trimpass1 stops after pass 1, and $trimscode
* holds the SCODE instead of the table's. The trim leaves $probecount, $coarse, $code1, $code2
* (the same code: there is no pass 2), $finalcode, $finalscode, $finalplot, $otherplot, $ffinal,
* $fother and $power (mW from VDD, VREF and VCM on the final run), with the codes applied by
* alterparam.

* Keep only what the figures need
save clk vdd xdut.vctrl xdut.xprobe.ck0 vvdd#branch vvref#branch vvcm#branch

* Set the windows the deck leaves open
* A trial counts from 10 to 60 ns: two edges, so a frequency, down to 40 MHz, where code 0 at
* ss_cold runs at 57 MHz. The ring runs at its final frequency from its first cycle after the
* operating point.
* A long run lasts 31 periods of the slower neighbour after 10 ns, so the post script finds 30
* whole cycles in it.
if $?trialstart = 0
  set trialstart = 10e-9
end
if $?trialstop = 0
  set trialstop = 60e-9
end
if $?longstart = 0
  set longstart = 10e-9
end
if $?longperiods = 0
  set longperiods = 31
end
set defaultscode = 6
set checkcode = 48

* Count the index ring with PEN high at the start codes
* PEN rises at 2 ns from a stopped ring, so the ring and its divider start from rest, as after
* the logic raises PEN. PCLK is the ring's tap divided by 8 (the probe bench prints both), so the
* trial counts the tap from 5 to 15 ns, three to six of its periods, and divides by 8: PCLK
* itself would need 50 ns more. The ring's 30 ps edges need a 5 ps step: at 100 ps it runs 9 %
* slow, at 5 ps within 0.2 % of a 2 ps step (probe bench, tt).
alterparam icode = 32
alterparam scode = $defaultscode
alterparam coarse = 0
alterparam pen = 1
reset
if $?trimtemp
  option temp = $trimtemp
end
tran 5p 15n
set countnode = xdut.xprobe.ck0
set countfrom = 5e-9
.include edges.inc
set countnode = clk
let fpclk = fcount / 8
let probewindow = floor(fpclk * 4e-6 + 0.5)
set probecount = "$&probewindow"
set fprobe = "$&fpclk"
echo "trim: probe trial: $&edgecount tap edges, PCLK $fprobe Hz, count $probecount in 4 us"
destroy $curplot
alterparam pen = 0

* Read SCODE from the slope bounds: the number of bounds at or below the count
* Read the table where it is used: a destroyed plot would take the vector with it.
.include slope_table.inc
let boundsbelow = floor(mean(slope_bounds le $probecount) * length(slope_bounds) + 0.5)
set scode = "$&boundsbelow"
if $?trimscode
  set scode = $trimscode
end
alterparam scode = $scode

* Check the clock at ICODE 48 with COARSE low; a slow clock sets COARSE
set coarse = 0
alterparam icode = $checkcode
reset
if $?trimtemp
  option temp = $trimtemp
end
tran 100p $trialstop
set countfrom = $trialstart
.include edges.inc
set fcheck = "$&fcount"
if fcount < $target
  set coarse = 1
end
echo "trim: coarse check, scode $scode, icode $checkcode: $&edgecount edges, $fcheck Hz, coarse $coarse"
destroy $curplot
alterparam coarse = $coarse

* Run pass 1 at that SCODE and COARSE
set code = 0
set accf = 0
foreach bit 32 16 8 4 2 1
  let trial = $code + $bit
  set trialcode = "$&trial"
  alterparam icode = $trialcode
  reset
  if $?trimtemp
    option temp = $trimtemp
  end
  tran 100p $trialstop
  set countfrom = $trialstart
  .include edges.inc
  set ftrial = "$&fcount"
  set ntrial = "$&edgecount"
  echo "trim: pass 1, scode $scode, coarse $coarse, icode $trialcode: $ntrial edges, $ftrial Hz"
  * Move up on a slow code, a dead clock included
  if fcount < $target
    set code = $trialcode
    set accf = $ftrial
  end
  destroy $curplot
end
set code1 = $code
set code2 = $code
set finalscode = $scode
set finalcode = $code
echo "trim: probe count $probecount, scode $scode, coarse $coarse, pass 1 icode $code1"

if $?trimpass1 = 0
  * Bracket the pass-1 code
  let lowcode = $code
  if lowcode > 62
    let lowcode = 62
  end
  let highcode = lowcode + 1
  set locode = "$&lowcode"
  set hicode = "$&highcode"

  * Size the long runs for the slower neighbour, from its trial where it had one
  let fslow = 0.5 * $target
  if $accf > fslow
    let fslow = 0.97 * $accf
  end
  let longstopv = $longstart + $longperiods / fslow
  set longstop = "$&longstopv"

  * Count both neighbours over the long window
  foreach side 0 1
    set ncode = $locode
    if $side = 1
      set ncode = $hicode
    end
    alterparam icode = $ncode
    reset
    if $?trimtemp
      option temp = $trimtemp
    end
    tran 100p $longstop
    set countfrom = $longstart
    .include edges.inc
    set fside = "$&fcount"
    echo "trim: neighbour icode $ncode: $fside Hz"
    if $side = 0
      set loplot = $curplot
      set flo = $fside
    else
      set hiplot = $curplot
      set fhi = $fside
    end
  end

  * Keep the nearer of the two
  let errlo = abs($flo - $target)
  let errhi = abs($fhi - $target)
  if errlo <= errhi
    set finalplot = $loplot
    set otherplot = $hiplot
    set finalcode = $locode
    set ffinal = $flo
    set fother = $fhi
  else
    set finalplot = $hiplot
    set otherplot = $loplot
    set finalcode = $hicode
    set ffinal = $fhi
    set fother = $flo
  end
  alterparam icode = $finalcode
  alterparam scode = $finalscode
  alterparam coarse = $coarse

  * Take the power of the final run
  setplot $finalplot
  meas tran ivdd avg vvdd#branch from=$longstart to=$longstop
  meas tran ivref avg vvref#branch from=$longstart to=$longstop
  meas tran ivcm avg vvcm#branch from=$longstart to=$longstop
  let pfinal = (abs(ivdd * v(vdd)[0]) + abs(ivref * v(vref)[0]) + abs(ivcm * v(vcm)[0])) * 1e3
  set power = "$&pfinal"
end
