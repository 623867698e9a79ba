* moltro reference sensitivity: f against VREF and VCM, codes held
* Calibrates at 27 C (trim.inc), holds the codes, and moves VREF and VCM by 10 mV either way at
* -40, 27 and 125 C. Each figure is the change of f in percent per millivolt.

.include conditions.inc
.include ../analog/chain.spice
.include ../analog/moltro.spice

xdut vdd 0 vref vcm en icode0 icode1 icode2 icode3 icode4 icode5 scode0 scode1 scode2 coarse pen clk pclk moltro

* Start the ring from one stage held low: the operating point alone leaves it metastable.
.ic v(xdut.xcore.ring)=0

.control
set target = 1e8

* Calibrate at 27 C
* The neighbours run 11 periods: they only choose the nearer code.
set trimtemp = 27
set longperiods = 11
.include trim.inc
echo "icode = $finalcode"
echo "scode = $finalscode"

* Hold the codes and move each reference by 10 mV either way
* 130 ns runs hold eleven whole cycles after the 10 ns skip at 100 MHz.
set countfrom = 10e-9
save clk vdd
foreach tc -40 27 125
  set tlabel = $tc
  if $tc < 0
    set tlabel = m40
  end
  foreach ref vref vcm
    foreach side 0 1
      let level = 0.70
      if $ref = vref
        let level = 1.40
      end
      if $side = 0
        let level = level - 0.010
      else
        let level = level + 0.010
      end
      set levelv = "$&level"
      alterparam vref_v = 1.40
      alterparam vcm_v = 0.70
      alterparam {$ref}_v = $levelv
      reset
      option temp = $tc
      tran 100p 130n
      .include edges.inc
      if $side = 0
        set flow = "$&fcount"
      else
        set fhigh = "$&fcount"
      end
      destroy $curplot
    end
    let sens = ($fhigh - $flow) / (0.5 * ($fhigh + $flow)) / 20 * 100
    echo "refs_{$ref}_pct_per_mv_{$tlabel} = $&sens"
  end
end
.endc
.end
