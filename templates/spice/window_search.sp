* search of point {{id}}: window {{lo}} to {{hi}} inside {{floor}} to {{ceiling}}
* Each tran starts a new plot and hides the vectors of the last, so the state is kept in
* variables and every let below is used before the next tran.
set lo = {{lo}}
set hi = {{hi}}
set hi_passes = {{hi_known}}
set lo_fails = 0
let span = {{hi}} - ({{lo}})
set width = "$&span"
set widened = 0
set judged = 0
set bracketed = 0
set floor_passes = 0
set searching = 1
while $searching = 1
  if $hi_passes = 0
    set c = "$hi"
    {{apply}}
    {{judge}}
    let count = $judged + 1
    set judged = "$&count"
    if $ok = 1
      set hi_passes = 1
    else
      * the answer lies above the window, which moves up twice as wide
      if $hi >= {{ceiling}}
        set searching = 0
      else
        if $widened >= {{widenings}}
          set searching = 0
        else
          let span = 2 * $width
          let top = $hi + span
          if top > {{ceiling}}
            let top = {{ceiling}}
          end
          let count = $widened + 1
          set lo = "$hi"
          set lo_fails = 1
          set width = "$&span"
          set hi = "$&top"
          set widened = "$&count"
        end
      end
    end
  else
    if $lo_fails = 1
      set bracketed = 1
      set searching = 0
    else
      set c = "$lo"
      {{apply}}
      {{judge}}
      let count = $judged + 1
      set judged = "$&count"
      if $ok = 1
        * the answer lies below the window, which moves down twice as wide
        if $lo <= {{floor}}
          set floor_passes = 1
          set searching = 0
        else
          if $widened >= {{widenings}}
            set searching = 0
          else
            let span = 2 * $width
            let bottom = $lo - span
            if bottom < {{floor}}
              let bottom = {{floor}}
            end
            let count = $widened + 1
            set hi = "$lo"
            set width = "$&span"
            set lo = "$&bottom"
            set widened = "$&count"
          end
        end
      else
        set lo_fails = 1
      end
    end
  end
end

* bisection to the resolution of the whole window
set k = 0
while $k < {{steps}}
  if $bracketed = 0
    break
  end
  let span = $hi - $lo
  if span <= {{resolution}}
    break
  end
  let mid = ($lo + $hi) / 2
  set c = "$&mid"
  {{apply}}
  {{judge}}
  let count = $judged + 1
  set judged = "$&count"
  if $ok = 1
    set hi = "$c"
  else
    set lo = "$c"
  end
  let next = $k + 1
  set k = "$&next"
end
echo c_{{id}} = $hi
echo low_{{id}} = $floor_passes
echo bracketed_{{id}} = $bracketed
echo widened_{{id}} = $widened
echo judged_{{id}} = $judged
