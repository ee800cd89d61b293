{#- ---------------------------------------------------------------------------
    search.sp.j2    constraint search of one table point
    --------------------------------------------------------------------------- -#}
{#- The caller's body runs one trial at the offset in $offv and leaves $pass
    (1 or 0), $margin and $margined (1 when the margin was measured). The
    search state lives in string variables, because every trial destroys the
    vectors. -#}
{%- macro narrowing(point, settings, trial) %}
* Ends first, then widening and narrowing, one trial a pass
repeat {{ settings.limit + 1 }}
  set go = 0
  if $done = 0
    if $plo = -1
      set offv = $lo
      set side = 1
      set go = 1
    else
      if $phi = -1
        set offv = $hi
        set side = 2
        set go = 1
      end
    end
  end
  if ($done = 0) and ($go = 0)
    if ($plo = 0) and ($phi = 1)
      let width = $hi - ($lo)
      if width <= {{ settings.guard }}
        set done = 1
      else
        let x = ($lo + $hi)/2
        set falsi = 0
{%- if settings.switch %}
        if ($ulo = 1) and ($uhi = 1)
          let xf = $hi - ($ehi)*($hi - ($lo))/($ehi - ($elo))
          if (xf > $lo) and (xf < $hi)
            let x = xf
            set falsi = 1
          end
        end

        * After the first step the point moves on by half the resolution
        * towards the end that the last trial left, so that a step that
        * lands just beside the boundary closes the bracket with the next.
        if $falsi = 1
          if $kept = 1
            let xn = x - {{ settings.nudge }}
            if xn > $lo
              let x = xn
            end
          end
          if $kept = 2
            let xn = x + {{ settings.nudge }}
            if xn < $hi
              let x = xn
            end
          end
        end
{%- endif %}
        set offv = "$&x"
        set side = 3
        set go = 1
      end
    else
      if ($plo = 1) and ($phi = 1)
        if ($whole = 1) or ($lo <= {{ point.bracket_low_guard }})
          set status = 1
          set done = 2
        else
          set hi = $lo
          set phi = 1
          set uhi = $ulo
          set ehi = $elo
          set kept = 0
          let dlo = 2*$dlo
          let lo = ($pred) - dlo
          if lo < {{ point.bracket_low }}
            let lo = {{ point.bracket_low }}
          end
          set dlo = "$&dlo"
          set lo = "$&lo"
          set offv = $lo
          set side = 1
          set go = 1
        end
      else
        if ($plo = 0) and ($phi = 0)
          if ($whole = 1) or ($hi >= {{ point.bracket_high_guard }})
            set status = 2
            set done = 2
          else
            set lo = $hi
            set plo = 0
            set ulo = $uhi
            set elo = $ehi
            set kept = 0
            let dhi = 2*$dhi
            let hi = ($pred) + dhi
            if hi > {{ point.bracket_high }}
              let hi = {{ point.bracket_high }}
            end
            set dhi = "$&dhi"
            set hi = "$&hi"
            set offv = $hi
            set side = 2
            set go = 1
          end
        else
          if $whole = 1
            set status = 3
            set done = 2
          else
            set whole = 1
            set lo = {{ point.bracket_low }}
            set hi = {{ point.bracket_high }}
            set plo = -1
            set phi = -1
            set kept = 0
            set offv = $lo
            set side = 1
            set go = 1
          end
        end
      end
    end
  end
  if $go = 1
    if $trials >= {{ settings.limit }}
      set status = 6
      set done = 2
      set go = 0
    end
  end
  if $go = 1
{{ trial }}
    let trials = $trials + 1
    set trials = "$&trials"
    echo "c_trial = {{ point.number }}"
    echo "c_offset = $offv"
    echo "c_pass = $pass"
    echo "c_margin = $margin"
    echo "c_margined = $margined"

    * A margin counts only where its sign agrees with the verdict
    set usable = 0
    if $margined = 1
      if ($pass = 1) and ($margin >= 0)
        set usable = 1
      end
      if ($pass = 0) and ($margin < 0)
        set usable = 1
      end
    end
    if $side = 1
      set plo = $pass
      set ulo = $usable
      set elo = $margin
    end
    if $side = 2
      set phi = $pass
      set uhi = $usable
      set ehi = $margin
    end

    * Illinois: an end kept twice running has its margin halved
    if $side = 3
      if $pass = 1
        set hi = $offv
        set uhi = $usable
        set ehi = $margin
        if $kept = 1
          let elo = $elo/2
          set elo = "$&elo"
        end
        set kept = 1
      else
        set lo = $offv
        set ulo = $usable
        set elo = $margin
        if $kept = 2
          let ehi = $ehi/2
          set ehi = "$&ehi"
        end
        set kept = 2
      end
    end
  end
end
{%- endmacro %}

{%- macro search(point, settings) %}
{%- set trial = caller() %}

* Prediction
set done = 0
if $status > 0
  set done = 2
end
set predicted = 0
{%- if point.terms %}
if {{ point.requirement }}
  let pred = {{ point.expression }}

  * A prediction outside the whole bracket is taken at its nearer end.
  if pred < {{ point.bracket_low }}
    let pred = {{ point.bracket_low }}
  end
  if pred > {{ point.bracket_high }}
    let pred = {{ point.bracket_high }}
  end
  set pred = "$&pred"
  set predicted = 1
end
{%- endif %}
if $predicted = 1
  let lo = ($pred) - {{ settings.window }}
  let hi = ($pred) + {{ settings.window }}
  if lo < {{ point.bracket_low }}
    let lo = {{ point.bracket_low }}
  end
  if hi > {{ point.bracket_high }}
    let hi = {{ point.bracket_high }}
  end
  set lo = "$&lo"
  set hi = "$&hi"
  set dlo = {{ settings.window }}
  set dhi = {{ settings.window }}
  set whole = 0
else
  set lo = {{ point.bracket_low }}
  set hi = {{ point.bracket_high }}
  set whole = 1
end
set plo = -1
set phi = -1
set ulo = 0
set uhi = 0
set elo = 0
set ehi = 0
set kept = 0
set trials = 0

{{ narrowing(point, settings, trial) }}
{%- if settings.wider %}

* Wider pulses must pass too. Where one fails, the search goes on between the
* widest failing one and the next wider pulse that passes, or the passing end
* of the whole bracket, which is tried first, at most twice.
set restarts = 0
repeat {{ settings.restarts + 1 }}
  if ($status = 0) and ($done = 1)
    set wfail = 0
    set wseek = 0
    set rlo = 0
    set rhi = {{ point.whole_high }}
    set rtried = 0
    set wk = 0
    repeat {{ settings.wider_steps | length }}
      let wk = $wk + 1
      set wk = "$&wk"
{%- for step in settings.wider_steps %}
      if $wk = {{ loop.index }}
        set wstep = {{ step }}
      end
{%- endfor %}
      let offw = $hi + $wstep
      set offv = "$&offw"
{{ trial }}
      echo "c_wider = {{ point.number }}"
      echo "c_wider_offset = $offv"
      echo "c_wider_pass = $pass"
      if $pass = 0
        set wfail = 1
        set rlo = $offv
        set rhi = {{ point.whole_high }}
        set rtried = 0
        set wseek = 1
      else
        if $wseek = 1
          set rhi = $offv
          set rtried = 1
          set wseek = 2
        end
      end
    end
    if $wfail = 0
      set done = 3
    else
      if ($restarts >= {{ settings.restarts }}) or ($rlo >= {{ point.whole_high_guard }})
        set status = 7
        set done = 2
      else
        let restarts = $restarts + 1
        set restarts = "$&restarts"
        set lo = $rlo
        set hi = $rhi
        set plo = 0
        set phi = 1
        if $rtried = 0
          set phi = -1
        end
        set ulo = 0
        set uhi = 0
        set elo = 0
        set ehi = 0
        set kept = 0
        set whole = 1
        set trials = 0
        set done = 0
      end
    end
  end
  if $done = 0
{{ narrowing(point, settings, trial) }}
  end
end
{%- endif %}
if $unknown = 1
  set status = 4
end
echo "c_point = {{ point.number }}"
echo "c_status = $status"
echo "c_low = $lo"
echo "c_high = $hi"
set ok_{{ point.number }} = 0
set v_{{ point.number }} = 0
if $status = 0
  set ok_{{ point.number }} = 1
  set v_{{ point.number }} = $hi
end
{%- endmacro %}
