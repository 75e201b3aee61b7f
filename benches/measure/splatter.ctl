* INPUTS
* The envelope must lie on the plot's own time points, be finite, and be at rest (within
* 1e-3 of its peak) at both ends, so that the whole burst lies inside the run.
let splatter_valid = 0
let splatter_db = 0
let splatter_ready = 0
set splatter_have_envelope = "$?&splatter_envelope"
set splatter_have_f0 = "$?&splatter_f0"
set splatter_have_low = "$?&splatter_low"
set splatter_have_high = "$?&splatter_high"
if $splatter_have_envelope = 1 and $splatter_have_f0 = 1 and $splatter_have_low = 1 and $splatter_have_high = 1
  let splatter_points = length(splatter_envelope)
  let splatter_ready = splatter_points eq length(time) and splatter_points gt 2
end
if splatter_ready = 1
  let splatter_last = splatter_points - 1
  let splatter_steps = time[1, splatter_last] - time[0, splatter_last - 1]
  let splatter_peak = vecmax(abs(splatter_envelope))
  let splatter_square = mean(splatter_envelope*splatter_envelope)
  let splatter_start = abs(splatter_envelope[0])
  let splatter_end = abs(splatter_envelope[splatter_last])
  let splatter_span = time[splatter_last] - time[0]
  let splatter_ready = vecmin(splatter_steps) gt 0 and splatter_square gt 0 and splatter_square lt 1e300
  let splatter_rest = splatter_start le 1e-3*splatter_peak and splatter_end le 1e-3*splatter_peak
  let splatter_band = splatter_low lt splatter_f0 and splatter_f0 lt splatter_high
  let splatter_ready = splatter_ready and splatter_rest and splatter_band
  unlet splatter_steps
end

* UNIFORM GRID
* The grid holds 2^n steps of at most 5 ns across the run, and fft pads it with as many
* zeros, so the window is twice the run. The band edges then fall between bins that are
* closer than the spectrum's own ripple.
if splatter_ready = 1
  let splatter_order = ceil(ln(splatter_span/5e-9)/ln(2))
  let splatter_ready = splatter_order ge 4 and splatter_order le 21
end
if splatter_ready = 1
  let splatter_half = 2^splatter_order
  let splatter_step = splatter_span/splatter_half
  let splatter_origin = time[0]
  let splatter_upper = splatter_high - splatter_f0
  let splatter_lower = splatter_f0 - splatter_low
  set splatter_source = $curplot
  setplot new
  set splatter_grid_plot = $curplot
  let splatter_time = {$splatter_source}.splatter_origin + vector({$splatter_source}.splatter_half + 1)*{$splatter_source}.splatter_step
  setscale splatter_time
  settype time splatter_time
  let splatter_resampled = interpolate({$splatter_source}.splatter_envelope)

  * SPECTRUM
  * fft returns bin 0 as X/N and the others as 2X/N. The sum over all bins must match the
  * grid's own energy, which also catches an fft that pads or scales otherwise.
  set specwindow = none
  fft splatter_resampled > /dev/null
  set splatter_spectrum_plot = $curplot
  let splatter_half = {$splatter_source}.splatter_half
  let splatter_ok = 0
  let splatter_result = 0
  let splatter_bins = length(splatter_resampled)
  if splatter_bins = splatter_half + 1
    let splatter_offset = vector(splatter_bins)/(2*splatter_half*{$splatter_source}.splatter_step)
    let splatter_power = mag(splatter_resampled)*mag(splatter_resampled)
    let splatter_weight = 0.5 + 0.5*(vector(splatter_bins) eq 0)
    let splatter_total = mean(splatter_power*splatter_weight)*splatter_bins
    let splatter_grid_square = mean({$splatter_grid_plot}.splatter_resampled*{$splatter_grid_plot}.splatter_resampled)
    let splatter_parseval = splatter_grid_square*(splatter_half + 1)/(2*splatter_half)

    * OUT-OF-BAND BINS, BOTH SIDES OF THE CARRIER
    * Each side of a bin above 0 holds a quarter of its squared magnitude.
    let splatter_above = splatter_offset gt {$splatter_source}.splatter_upper
    let splatter_below = splatter_offset gt {$splatter_source}.splatter_lower
    let splatter_outside = mean(splatter_power*(splatter_above + splatter_below))*splatter_bins/4
    if splatter_total gt 0 and abs(splatter_total/splatter_parseval - 1) lt 1e-6 and splatter_outside gt 0
      let splatter_result = 10*ln(splatter_outside/splatter_total)/ln(10)
      let splatter_ok = 1
    end
  end
  setplot $splatter_source
  let splatter_db = {$splatter_spectrum_plot}.splatter_result
  let splatter_valid = {$splatter_spectrum_plot}.splatter_ok
  destroy $splatter_grid_plot $splatter_spectrum_plot
  unlet splatter_half splatter_step splatter_origin splatter_upper splatter_lower
end
