* --------------------------------------------------------------------------
* trim.inc   Replica trim search and the trimmed gain law
* --------------------------------------------------------------------------

.include bench/chain.inc

vdrift drift_flag 0 {trim_drift}

.control
set wr_singlescale
set wr_vecnames

* search state, all made before the first analysis so that they live in the
* const plot and survive every later one
let target   = vector(2)
let code     = vector(2)
let figure   = vector(2)
let reading  = vector(3)
let base     = vector(2)
let basecode = vector(2)
let prev     = vector(2)
let prevcode = vector(2)
let probe    = vector(2)
let jac      = vector(4)
let best     = vector(3)
let state    = vector(4)
let target[0] = 20.0
let target[1] = 0.28
let code[0]   = 512
let code[1]   = 512
let probe[0]  = -24
let probe[1]  = -48
let best[0]   = 1e9
let best[1]   = 512
let best[2]   = 512
let xs        = vector(9) / 8
let gains     = vector(9)
let drifts    = vector(36)
let temps     = vector(4)
let supplies  = vector(4)
let flag      = vector(2)
let k         = 0
let c         = 0
let temps[0]    = -40
let temps[1]    = -40
let temps[2]    = 85
let temps[3]    = 85
let supplies[0] = 1.62
let supplies[1] = 1.98
let supplies[2] = 1.62
let supplies[3] = 1.98

* state: phase, evaluations, clamp lifts, done
let state[0] = 0
let state[1] = 0
let state[2] = 0
let state[3] = 0

op
let flag[0] = v(drift_flag)

* gain at x = 0, 1/2 and 1 for each code pair, as a test program reads it
* The trims set the law's level, the mean of its ends, and a blend of its bow
* (the midpoint over that mean) and its slope, both against the untrimmed
* nominal's 0.28 dB and 46 dB (law at tt, commit dfa2140). The input trim
* moves the bow by about -0.2 dB per dB of slope, so this weight splits the
* error between the two. Forcing both ends bends the law of a sample whose
* slope is off, and holding the bow alone lets its ends wander out of the
* range.
while state[1] < 10
  let now_in  = code[0]
  let now_out = code[1]
  alterparam trim_in  = $&now_in
  alterparam trim_out = $&now_out
  reset
  alter vctrl dc = 0
  ac lin 1 5e6 5e6
  let reading[0] = db(v(outp) - v(outn))
  alter vctrl dc = 0.5
  ac lin 1 5e6 5e6
  let reading[1] = db(v(outp) - v(outn))
  alter vctrl dc = 1
  ac lin 1 5e6 5e6
  let reading[2] = db(v(outp) - v(outn))
  let figure[0] = (reading[0] + reading[2]) / 2
  let figure[1] = reading[1] - figure[0] - 0.2 * (reading[2] - reading[0] - 46.0)
  let state[1] = state[1] + 1
  print state[1] code reading

  * A Newton step that lands the servo on its upper clamp reads no gain at
  * x = 1, so it is halved back towards the last pair read off the clamp
  * and neither kept nor used for the Broyden update.
  if state[0] = 3
    if reading[2] > 50.5
      let next0 = floor((code[0] + prevcode[0]) / 2)
      let next1 = floor((code[1] + prevcode[1]) / 2)
      if next0 = code[0]
        if next1 = code[1]
          break
        end
      end
      let code[0] = next0
      let code[1] = next1
      continue
    end
  end

  let miss0 = abs(figure[0] - target[0])
  let miss1 = abs(figure[1] - target[1])
  let miss = miss0
  if miss1 > miss0
    let miss = miss1
  end
  if miss < best[0]
    let best[0] = miss
    let best[1] = code[0]
    let best[2] = code[1]
  end
  if best[0] < 0.08
    break
  end

  * centre, first brought off the servo's upper clamp, where the input
  * trim has no effect at x = 1
  if state[0] = 0
    if reading[2] > 50.5
      if state[2] < 4
        let state[2] = state[2] + 1
        let code[0] = code[0] - 96
        continue
      end
    end
    let base[0] = figure[0]
    let base[1] = figure[1]
    let basecode[0] = code[0]
    let basecode[1] = code[1]

    * A probe below code 0 would wrap in the bit pins, so it turns round
    if code[0] + probe[0] < 0
      let probe[0] = 0 - probe[0]
    end
    if code[1] + probe[1] < 0
      let probe[1] = 0 - probe[1]
    end
    let code[0] = code[0] + probe[0]
    let state[0] = 1
    continue
  end

  * sensitivities, one trim at a time
  if state[0] = 1
    let jac[0] = (figure[0] - base[0]) / probe[0]
    let jac[2] = (figure[1] - base[1]) / probe[0]
    let code[0] = basecode[0]
    let code[1] = basecode[1] + probe[1]
    let state[0] = 2
    continue
  end
  if state[0] = 2
    let jac[1] = (figure[0] - base[0]) / probe[1]
    let jac[3] = (figure[1] - base[1]) / probe[1]
    let figure[0] = base[0]
    let figure[1] = base[1]
    let code[0] = basecode[0]
    let code[1] = basecode[1]
    let state[0] = 3
  else
    * Broyden update from the last step
    let step0 = code[0] - prevcode[0]
    let step1 = code[1] - prevcode[1]
    let norm = step0 * step0 + step1 * step1
    if norm > 0
      let rest0 = figure[0] - prev[0] - jac[0] * step0 - jac[1] * step1
      let rest1 = figure[1] - prev[1] - jac[2] * step0 - jac[3] * step1
      let jac[0] = jac[0] + rest0 * step0 / norm
      let jac[1] = jac[1] + rest0 * step1 / norm
      let jac[2] = jac[2] + rest1 * step0 / norm
      let jac[3] = jac[3] + rest1 * step1 / norm
    end
  end

  * Newton step, at most 144 codes a trim, rounded and kept in range
  let prev[0] = figure[0]
  let prev[1] = figure[1]
  let prevcode[0] = code[0]
  let prevcode[1] = code[1]
  let det = jac[0] * jac[3] - jac[1] * jac[2]
  if abs(det) < 1e-9
    break
  end
  let want0 = target[0] - figure[0]
  let want1 = target[1] - figure[1]
  let move0 = (want0 * jac[3] - jac[1] * want1) / det
  let move1 = (jac[0] * want1 - jac[2] * want0) / det
  if move0 > 144
    let move0 = 144
  end
  if move0 < -144
    let move0 = -144
  end
  if move1 > 144
    let move1 = 144
  end
  if move1 < -144
    let move1 = -144
  end
  let next0 = floor(code[0] + move0 + 0.5)
  let next1 = floor(code[1] + move1 + 0.5)
  if next0 < 0
    let next0 = 0
  end
  if next0 > 1023
    let next0 = 1023
  end
  if next1 < 0
    let next1 = 0
  end
  if next1 > 1023
    let next1 = 1023
  end
  if next0 = code[0]
    if next1 = code[1]
      break
    end
  end
  let code[0] = next0
  let code[1] = next1
end

* trimmed law at the best code pair
let now_in  = best[1]
let now_out = best[2]
alterparam trim_in  = $&now_in
alterparam trim_out = $&now_out
reset
let k = 0
while k < 9
  alter vctrl dc = xs[k]
  ac lin 1 5e6 5e6
  let gains[k] = db(v(outp) - v(outn))
  let k = k + 1
end
print best state

* same codes at the four temperature and supply corners
if flag[0] > 0.5
  while c < 4
    let now_vdd  = supplies[c]
    let now_temp = temps[c]
    alterparam vdd = $&now_vdd
    reset
    option temp = $&now_temp
    let k = 0
    while k < 9
      alter vctrl dc = xs[k]
      ac lin 1 5e6 5e6
      let drifts[9 * c + k] = db(v(outp) - v(outn))
      let k = k + 1
    end
    let c = c + 1
  end
end

setplot new
let x       = const.xs
let gain_db = const.gains
setscale x
wrdata law.dat gain_db
let codes = vector(3)
let codes[0] = const.best[1]
let codes[1] = const.best[2]
let codes[2] = const.best[0]
print codes > trim_codes.txt
if const.flag[0] > 0.5
  let cold_low_db  = const.drifts[0,8]
  let cold_high_db = const.drifts[9,17]
  let hot_low_db   = const.drifts[18,26]
  let hot_high_db  = const.drifts[27,35]
  wrdata drift.dat gain_db cold_low_db cold_high_db hot_low_db hot_high_db
end
.endc
