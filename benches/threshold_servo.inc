* Threshold servo, included inside .control by the model's threshold deck
*
* The deck sets design (the six design thresholds of OUT2 in V), servo_order, step, closing,
* tries_max, drive_gain (OUT2 per volt of vdrive) and leak (OUT2's loss a half-period, as a
* fraction) in the constants plot, where they outlive this file's transient plot. After each
* strobe the transient stops 6 ns later, and the comparator under test and OUT2 just before the
* strobe are read. OUT2 then moves by step towards the threshold, or to the middle of the
* bracket once the decision has flipped, until the bracket is narrower than closing, at most
* tries_max strobes a comparator. On return strobe is the number of strobes, and the transient
* stands 1 ns past the last stop, so that the last decision can be read 5 ns after its strobe.

stop when time > 18.5n
let tstop = 18.5e-9 + 25e-9 * (1 + tries_max * 6)
tran 0.25n $&tstop
let half = vsup / 2
let vstart = 0.1 * vsup
let drive = 0
let strobe = 1

foreach k $servo_order
  let lo = -1
  let hi = 1
  let tries = 0
  let going = 1
  while going > 0
    delete all
    meas tran ts when v(cmpck)=$&vstart rise=$&strobe
    let tbefore = ts - 0.1n
    meas tran vpb find v(out2p) at=$&tbefore
    meas tran vnb find v(out2n) at=$&tbefore
    let out = vpb - vnb
    let next = design[$k]
    if tries > 0
      let q = v(xquant.xcomp{$k}.q)[length(time) - 1]
      if q > half
        if out < hi
          let hi = out
        end
        let next = out - step
      else
        if out > lo
          let lo = out
        end
        let next = out + step
      end
      if lo > -1
        if hi < 1
          let next = (lo + hi) / 2
          if hi - lo < closing
            let going = 0
          end
        end
      end
    end
    if tries >= tries_max
      let going = 0
    end
    if going > 0
      let drive = drive + (next - out * (1 - leak)) / drive_gain
      alter vdrive dc = $&drive
      let tstop = 18.5e-9 + 25e-9 * strobe
      stop when time > $&tstop
      resume
      let strobe = strobe + 1
      let tries = tries + 1
    end
  end
end

* on to 1 ns past the last stop
delete all
let tstop = 19.5e-9 + 25e-9 * (strobe - 1)
stop when time > $&tstop
resume
delete all
