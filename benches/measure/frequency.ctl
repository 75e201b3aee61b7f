* RISING ZERO CROSSINGS AFTER THE START
* They are counted as meas counts them, from the start as meas reads it, so that meas is
* only asked for crossings that exist. A signal that sits at zero has none.
let frequency_valid = 0
let frequency_hz = 0
let frequency_start = $&frequency_from
let frequency_samples = length(frequency_signal)
let frequency_below = frequency_signal[0, frequency_samples - 2] lt 0
let frequency_above = frequency_signal[1, frequency_samples - 1] ge 0
let frequency_late = time[0, frequency_samples - 2] ge frequency_start
let frequency_rises = frequency_below*frequency_above*frequency_late
let frequency_count = floor(mean(frequency_rises)*length(frequency_rises) + 0.5)

* FREQUENCY OVER WHOLE PERIODS
if frequency_count gt frequency_periods
  let frequency_rise = frequency_periods + 1
  let frequency_first = -1
  let frequency_last = -1
  meas tran frequency_first when frequency_signal=0 rise=1 td=$&frequency_from > /dev/null
  meas tran frequency_last when frequency_signal=0 rise=$&frequency_rise td=$&frequency_from > /dev/null
  if frequency_first > 0 and frequency_last > frequency_first
    let frequency_hz = frequency_periods/(frequency_last - frequency_first)
    let frequency_valid = 1
  end
end
