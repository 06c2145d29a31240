* One ring point, stopped at the third rise of v(o) through vh after tsettle
* Read inside .control by .include. The caller makes tries, t1, t3, tnow, tgate, nt, rises,
* rows, tstep, span, tsettle and vh before its first analysis, because destroy removes any vector made
* while a transient plot is current, and it lists its saves in the list variable probes.

let tries = 0
while tries < 3

  * Nothing after t3 is simulated. The run pauses at the first low point after tsettle,
  * then at the first rise two periods of the span's frequency floor later, which is the
  * third rise when the floor holds, and otherwise at every crossing until it is. The
  * count of rises comes from a mean, so it is compared with 2.5. delete all also drops
  * the saves, so they are set again before each run.
  delete all
  save $probes
  stop when v(tclock) gt $&tsettle when v(o) lt $&vh
  tran $&tstep $&span
  let tnow = vecmax(time)
  if tnow < 0.9999*span
    let tgate = tnow + 2*(span - tsettle)/3
    delete all
    stop when v(tclock) gt $&tgate when v(o) gt $&vh
    resume
    let tnow = vecmax(time)
  end
  let nt = length(time)
  let rises = mean(((v(o)[1,nt-1] gt vh) - (v(o)[0,nt-2] gt vh) gt 0.5)*(time[0,nt-2] ge tsettle))*(nt-1)
  while rises < 2.5 and tnow < 0.9999*span
    delete all
    stop when v(o) lt $&vh
    resume
    let tnow = vecmax(time)
    if tnow < 0.9999*span
      delete all
      stop when v(o) gt $&vh
      resume
      let tnow = vecmax(time)
    end
    let nt = length(time)
    let rises = mean(((v(o)[1,nt-1] gt vh) - (v(o)[0,nt-2] gt vh) gt 0.5)*(time[0,nt-2] ge tsettle))*(nt-1)
  end
  let rows = rows + length(time)
  let t1 = -1
  let t3 = -1

  * A run that ended short of the third rise goes to the retry without a failed measure.
  if rises > 2.5
    meas tran t1 when v(o)=$&vh rise=1 td=$&tsettle
    meas tran t3 when v(o)=$&vh rise=3 td=$&tsettle
  end
  if t1 > 0 and t3 > t1
    let tries = 9
  else
    let tries = tries + 1
    let span = span*3
    destroy
  end
end
