* ----------------------------------------------------------------------------
* div_limits: slowest and fastest input the N = 31 divider divides
* ----------------------------------------------------------------------------
* A sweep, not run in CI. The N = 31 chain (p = 1111: every cell swallows, so the last cells' clock phases are
* longest) is released from reset at each input frequency of the list; a frequency passes when the first fb
* edge comes after 31 input edges (the first period is N) and the next one after 31 more. Printed: div_lim_ok_MHZ = 1 or 0 for each frequency, and
* div_lim_slowest_mhz and div_lim_fastest_mhz: the ends of the passing run of the list that holds 5 GHz.
* Run by hand at each corner: tools/hand ss bench/div_limits.sp (about 4 minutes a corner).
.param mm=0
.param fin=5e9
.param tr=15p
.include spice/div23.sp
.include spice/divider.sp
vdd vdd 0 {vdd}
vin fin 0 pulse(0 {vdd} {0.5/fin} {tr} {tr} {0.5/fin-tr} {1/fin})
vrst rst 0 pwl(0 {vdd} {2/fin-tr} {vdd} {2/fin} 0)
Xdut fin vdd vdd vdd vdd rst fb vdd 0 divider
Cl fb 0 0.5f
.option chgtol=1e-17
.control
set num_threads=1
set lo = 5000
set hi = 5000
set golo = 1
set gohi = 1
* from 5 GHz down, then from 5 GHz up; each side stops at its first failure
foreach f 5000 3000 2000 1500 1200 1000 850 700 600 500 400 -1 7000 10000 12000 14000 16000 18000 20000 23000 26000 30000
  if $f < 0
    set golo = 0
  else
    if $f < 5000
      set go = $golo
    else
      set go = $gohi
    end
    if $go = 1
      let fv = $f * 1e6
      set fs = "$&fv"
      alterparam fin=$fs
      reset
      let pv = @vin[pulse]
      let tp = pv[6]
      let vh = pv[1]/2
      set vh = "$&vh"
      let tstop = (2 + 31 + 31 + 1) * tp
      let tmx = tp/50
      if tmx > 5e-12
        let tmx = 5e-12
      end
      set ts = "$&tstop"
      set tm = "$&tmx"
      tran 0.2p $ts 0 $tm
      let a1 = 0
      let a2 = 0
      * fb is high in reset: edges counted from the release
      let trel = 2 * tp
      set trs = "$&trel"
      meas tran a1 when v(fb)=$vh rise=1 td=$trs
      meas tran a2 when v(fb)=$vh rise=2 td=$trs
      let ok = (floor((a1 - 2*tp)/tp + 0.5) = 31) & (floor((a2 - a1)/tp + 0.5) = 31)
      set ok = "$&ok"
      echo "div_lim_ok_$f = $ok"
      if $ok = 1
        if $f < 5000
          set lo = $f
        else
          set hi = $f
        end
      else
        if $f < 5000
          set golo = 0
        else
          set gohi = 0
        end
      end
    end
  end
end
echo "div_lim_slowest_mhz = $lo"
echo "div_lim_fastest_mhz = $hi"
.endc
.end
