* Next compression sweep level
* Include inside .control before each level but the first. The const plot holds pin_dbm (dBm, one a level,
* level 0 set), gain (dB, measured below index), index and the settings. place_points lists the compression
* points (dB, ascending) and place_lead how far below each its fine steps start (dB, one a point).
* place_from is the probe's output if linear (dBm), place_fine and place_coarse the steps near and away from
* a point (dB), and place_beyond how far past the last point the sweep ends (dB). It sets pin_dbm[index],
* echoes it and leaves const as the current plot, adding only names that begin with place_.
setplot const
let place_last = index - 1
let place_count = length(place_points)
let place_left = length(pin_dbm) - index
let place_p = pin_dbm[place_last]
let place_c = gain[0] - gain

* Pad the point settings, because ngspice cannot index a vector of length one. Both must be positive, since
* compose reads a minus sign as a subtraction.
compose place_pts values $&place_points 1e3
compose place_leads values $&place_lead 0

* place the probe at place_from of output, as if linear
if index eq 1
  let place_step = place_from - gain[0] - place_p
  let place_reason = 0
else

  * find the first point that the last level has not reached
  let place_j = -1
  let place_k = 0
  while place_k lt place_count
    if place_c[place_last] lt place_pts[place_k]
      let place_j = place_k
      break
    end
    let place_k = place_k + 1
  end

  * take the last two levels that compress by 0.03 dB or more
  let place_b = 0
  let place_a = 0
  let place_k = place_last
  while place_k ge 1
    if place_c[place_k] ge 0.03
      if place_b eq 0
        let place_b = place_k
      else
        let place_a = place_k
        break
      end
    end
    let place_k = place_k - 1
  end

  * Predict each point from those two. log10(10^(c/10) - 1) of the compression c is taken as a straight line
  * in the input, as it is for a Rapp curve of smoothness 1, and a curve of another shape is followed by
  * predicting again at every level.
  let place_slope = 0
  if place_a ge 1
    let place_yb = log10(10^(place_c[place_b] / 10) - 1)
    let place_ya = log10(10^(place_c[place_a] / 10) - 1)
    let place_slope = (place_yb - place_ya) / (pin_dbm[place_b] - pin_dbm[place_a])
  end
  if place_slope gt 0
    let place_pred = pin_dbm[place_b] + (log10(10^(place_pts / 10) - 1) - place_yb) / place_slope
  end

  if place_j lt 0

    * spread the rest up to place_beyond past the last point
    let place_t = place_pts[place_count - 1]
    let place_k = 1
    while place_k le place_last
      if place_c[place_k] ge place_t
        let place_share = (place_t - place_c[place_k - 1]) / (place_c[place_k] - place_c[place_k - 1])
        let place_cross = pin_dbm[place_k - 1] + place_share * (pin_dbm[place_k] - pin_dbm[place_k - 1])
        break
      end
      let place_k = place_k + 1
    end
    let place_step = (place_cross + place_beyond - place_p) / place_left
    if place_step lt place_fine / 3
      let place_step = place_fine / 3
    end
    let place_reason = 3
  else
    if place_slope le 0

      * step finely once the curve bends, coarsely before
      let place_step = place_coarse
      if place_b ge 1
        let place_step = place_fine
      end
      let place_reason = 1
    else
      let place_w = place_pred[place_j] - place_leads[place_j]
      if place_w - place_p le place_fine

        * step finely until the curve passes the point
        let place_step = place_fine
        let place_reason = 2
      else

        * Count the levels needed from the point's first fine step on, through each later point, up to
        * place_beyond past the last one.
        let place_window = floor(place_leads[place_j] / place_fine) + 2
        let place_need = place_window
        let place_end = place_w + (place_window - 1) * place_fine
        let place_k = place_j + 1
        while place_k lt place_count
          let place_window = floor(place_leads[place_k] / place_fine) + 2
          let place_start = place_pred[place_k] - place_leads[place_k]
          if place_start le place_end + place_fine
            let place_more = floor((place_pred[place_k] - place_end) / place_fine) + 1
            if place_more lt 0
              let place_more = 0
            end
            let place_need = place_need + place_more
            let place_end = place_end + place_more * place_fine
          else
            let place_need = place_need + ceil((place_start - place_end) / place_coarse - 1e-6) + place_window - 1
            let place_end = place_start + (place_window - 1) * place_fine
          end
          let place_k = place_k + 1
        end
        let place_top = place_pred[place_count - 1] + place_beyond
        if place_end lt place_top
          let place_need = place_need + ceil((place_top - place_end) / place_coarse - 1e-6)
        end

        * Approach in equal steps of at most place_coarse. Steps grow past it only when too few levels remain.
        let place_steps = ceil((place_w - place_p) / place_coarse - 1e-6)
        let place_spare = place_left - place_need + 1
        if place_spare lt place_steps
          let place_steps = place_spare
        end
        if place_steps lt 1
          let place_steps = 1
        end
        let place_step = (place_w - place_p) / place_steps
        let place_reason = 4
      end
    end
  end
end

* place and report
let place_next = place_p + place_step
let pin_dbm[index] = place_next
if place_reason eq 0
  echo "levels: level $&index at $&place_next dBm, the probe"
end
if place_reason eq 1
  echo "levels: level $&index at $&place_next dBm, too few compressed levels to predict from"
end
if place_reason eq 2
  let place_target = place_pts[place_j]
  let place_at = place_pred[place_j]
  echo "levels: level $&index at $&place_next dBm, fine step, $&place_target dB point predicted at $&place_at dBm"
end
if place_reason eq 3
  echo "levels: level $&index at $&place_next dBm, past the last point at $&place_cross dBm"
end
if place_reason eq 4
  let place_target = place_pts[place_j]
  let place_at = place_pred[place_j]
  echo "levels: level $&index at $&place_next dBm, $&place_target dB point predicted at $&place_at dBm, $&place_need levels planned"
end
