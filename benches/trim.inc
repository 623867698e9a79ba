* moltro calibration, .control lines
*
* The calibration logic's sequence on the transistors: pass 1, a SAR on ICODE at the default
* SCODE; SCODE from the slope table at the pass-1 code; pass 2, the SAR again at that SCODE;
* then the nearer to target of the two codes that bracket it, each counted over a long window.
* The deck sets $target (Hz), and $trimtemp where the trim runs at another temperature than the
* corner's, since reset drops an 'option temp'. $trimpass1 stops after pass 1. The trim leaves
* $code1, $code2, $finalcode, $finalscode, $finalplot, $otherplot, $ffinal, $fother and $power
* (mW from VDD, VREF and VCM on the final run), with the codes applied by alterparam.

* Keep only what the figures need
save clk vdd xdut.vctrl vvdd#branch vvref#branch vvcm#branch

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

* Run pass 1 at the default SCODE, then pass 2 at the table's
set scode = $defaultscode
set code = 0
set accf = 0
foreach pass 1 2
  set runpass = 1
  if $pass = 2
    * Read the slope table where it is used: a destroyed plot would take the vector with it
    .include slope_table.inc
    let tablescode = slope_table[$code1]
    set scode = "$&tablescode"
    * Reuse pass 1 when the SCODE is unchanged: the circuit and so every trial are the same
    if $scode = $defaultscode
      set runpass = 0
    end
    if $?trimpass1
      set runpass = 0
    end
  end
  if $runpass = 1
    alterparam scode = $scode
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
      echo "trim: pass $pass, scode $scode, icode $trialcode: $ntrial edges, $ftrial Hz"
      * Move up on a slow code, a dead clock included
      if fcount < $target
        set code = $trialcode
        set accf = $ftrial
      end
      destroy $curplot
    end
  end
  if $pass = 1
    set code1 = $code
  end
end
set code2 = $code
set finalscode = $scode
set finalcode = $code
echo "trim: pass 1 icode $code1, slope table scode $scode, pass 2 icode $code2"

if $?trimpass1 = 0
  * Bracket the pass-2 code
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

  * Take the power of the final run
  setplot $finalplot
  meas tran ivdd avg vvdd#branch from=$longstart to=$longstop
  meas tran ivref avg vvref#branch from=$longstart to=$longstop
  meas tran ivcm avg vvcm#branch from=$longstart to=$longstop
  let pfinal = (abs(ivdd * v(vdd)[0]) + abs(ivref * v(vref)[0]) + abs(ivcm * v(vcm)[0])) * 1e3
  set power = "$&pfinal"
end
