* moltro DAC step: settling of VDAC after a code step
* The code pins step through their sources in conditions.inc at 1.5 us, from 31 to 32 (every bit
* toggles) and from 0 to 63. VDAC drives A2's input network and op-amp, as in the chain; the
* post script reads the residual 1 us after the step and the time to within half an LSB.

.include conditions.inc
.include ../analog/chain.spice

* sensor on VREF beside the DAC, as in the top
xsensor vref vs 0 sensor
* wire estimate 10 fF, as in the top
cw_vs vs 0 10f

xdac vref 0 icode0 icode1 icode2 icode3 icode4 icode5 vdac vdd 0 dac
* wire estimate 8 fF, as in the top
cw_vdac vdac 0 8f

* Load VDAC with A2's network and op-amp and their bias, as in the chain
xbias vdd 0 en ib1 ib2 ib3 bias
xnet vdac n2 v2 0 chain_dac
xa2 vcm n2 v2 ib2 vdd 0 en opamp
* wire estimate 5 fF, as in the chain
cw_v2 v2 0 5f

* Hold the divider's and the PCLK load's inputs low: this bench has no ring
rclk clk 0 10k
rpclk pclk 0 10k

.control
save vdac

* Step 31 to 32, then 0 to 63
alterparam codestep_at = 1.5e-6
foreach first 31 0
  set next = 63
  if $first = 31
    set next = 32
  end
  alterparam icode = $first
  alterparam nextcode = $next
  reset
  tran 1n 6.5u
  set name = dacstep_{$first}_{$next}.txt
  wrdata $name v(vdac)
  destroy $curplot
end
.endc
.end
