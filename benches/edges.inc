* moltro clock count, .control lines
* Counts the rising edges of CLK, or of the node that $countnode names, in the current plot after
* $countfrom, as the logic's counter does, with their times interpolated at half the supply, and
* leaves fcount (Hz) and edgecount. Fewer than two edges count as 0 Hz, a slow code.

* Count CLK unless the deck names another node
if $?countnode = 0
  set countnode = clk
end

* Pair each point with the one before it
let half = v(vdd)[0] / 2
let points = length(time)
let lastindex = points - 1
let previndex = points - 2
set lastpoint = "$&lastindex"
set prevpoint = "$&previndex"
let vbefore = v($countnode)[0,$prevpoint]
let vafter = v($countnode)[1,$lastpoint]
let tbefore = time[0,$prevpoint]
let tafter = time[1,$lastpoint]

* Mark the rising crossings inside the window
let rising = (vbefore lt half) * (vafter ge half) * (tafter ge $countfrom)
let edgecount = floor(mean(rising) * length(rising) + 0.5)

* Interpolate each crossing; points without one get a denominator of 1
let tcross = tbefore + (half - vbefore) / ((vafter - vbefore) * rising + 1 - rising) * (tafter - tbefore)
let tfirst = vecmin(tcross * rising + 1 - rising)
let tlast = vecmax(tcross * rising)

* Preset a dead clock to zero before any test reads it
let fcount = 0
if edgecount >= 2
  let fcount = (edgecount - 1) / (tlast - tfirst)
end
