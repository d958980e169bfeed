slicer_offset testbench: one mismatch sample of a slicer, its trim searched for the least switching point

.param cm=1.2

* one slicer's clock pin: clk_pin_cap_ff of the slicer bench at ff, the largest of tt, ss
* and ff (24.1, 23.9, 24.6 fF): charge drawn through its clk pin on a rising edge, over VDD
.param slicer_clk = 24.6f

Vdd vdd 0 {vdd}

* bias from the real mirror, 100 uA in
Iref vdd iref 100u
Xbias iref vdd ib_ctle ib_tap ib_mon ib ib_sl1 ib_sl2 ib_sl3 ib_sl4 vdd 0 bias
cw_ib ib 0 5f

* bench clocks through the real clock buffer
Vckin0 ckin0_src 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
Vckin180 ckin180_src 0 pulse(0 {vdd} 1.5n 50p 50p 450p 1n)
Rckin0 ckin0_src ckin0 50
Rckin180 ckin180_src ckin180 50
Xclk ckin0 ckin180 ck0 ck180 vdd 0 clk_buf

* rest of the clock loads, as pin charge; the other four slicers, E- and the monitor on ck0
c_slicer_en_ck0 ck0 0 {slicer_clk}
c_slicer_mon_ck0 ck0 0 {slicer_clk}
c_dfe_sel_ck0 ck0 0 26f
c_deser_clk_div_ck0 ck0 0 17f
cw_ck0 ck0 0 50f
c_slicer_op_ck180 ck180 0 {slicer_clk}
c_slicer_on_ck180 ck180 0 {slicer_clk}
c_dfe_sel_ck180 ck180 0 29f
cw_ck180 ck180 0 50f

* input pair behind the CTLE's output resistance and its route
* 350 ohm a side is the CTLE's differential output resistance (840 ohm loads in parallel with
* half the 1.2 kohm shunt). A real shunt here would divide the staircase, which is written by
* alter before every transient.
Vinp inp_src 0 pwl(0 {cm} 1n {cm})
Vinn inn_src 0 pwl(0 {cm} 1n {cm})
Rinp inp_src inp 350
Rinn inn_src inn 350
cw_inp inp 0 15f
cw_inn inn 0 15f

* threshold pair behind the tap DAC's arms and bypass, at code 0
Vthp thp_src 0 {cm}
Vthn thn_src 0 {cm}
Rthp thp_src thp 1.9k
Rthn thn_src thn 1.9k
c_tap_dac_thp thp 0 1.6p
c_tap_dac_thn thn 0 1.6p
cw_thp thp 0 30f
cw_thn thn 0 30f

* trim pins, set by alter
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

Xdut inp inn thp thn ck0 trim0 trim1 trim2 trim3 trim4 ib q qb vdd 0 slicer

* dfe_sel's ep pin and the route; qb is unloaded in the lane
c_dfe_sel_ep q 0 4.8f
cw_q q 0 3f

.control
set num_threads=1

* Every transient holds this run's devices; only the staircase and the trim sources change.
* Edge k of ckin0 is at 1 ns + k ns; its level is applied 20 ps before the edge, while ck0
* is still low, and q is read 1.05 ns after it. The first three levels set q to 0.
let cm = 1.2
let preamble = 3
let period = 1e-9
let tstep = 25e-12
let edge = 20e-12

* search limits
let coarse_step = 6e-3
let coarse_levels = 23
let fine_step = 1e-3
let lsb_guess = 2.0e-3
let max_runs = 16
let recheck_tolerance = 0.5e-3

let measured = vector(32)*0
let switching = vector(32)*0
let code = 16
let center = 0
let step = coarse_step
let levels = coarse_levels
let phase = 0
let runs = 0
let failed = 0
let first_fine = 0
let first_levels = 0
let first_center = 0
let untrimmed = 0
let slope = lsb_guess
let previous_code = 16
let previous_point = 0
let chosen = -1
let recheck = 0
let hysteresis = 0
let jump = 0

* Every vector is made here, before the first analysis, so that it lives in the constant
* plot and outlasts the destroy after each transient.
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0
let lowest = 0
let count = 0
let x = 0
let pwl_p = 0
let pwl_n = 0
let k = 0
let t_on = 0
let stop = 0
let first_one = 0
let first_zero = 0
let disorder = 0
let j = 0
let one = 0
let bracketed = 0
let point = 0
let after_zero = 0
let after_one = 0
let supply = 0
let half = 0
let untrimmed_mv = 0
let recheck_mv = 0
let residual_mv = 0
let hysteresis_mv = 0
let point_mv = 0

op
let supply = v(vdd)
let half = supply/2
destroy all

while (phase lt 4) and (runs lt max_runs)

  * trim code on the sources
  let level0 = supply*(code - 2*floor(code/2))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level4 = supply*(floor(code/16) - 2*floor(code/32))
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4

  * staircase, up from the lowest level then down from the highest
  let lowest = center - step*(levels - 1)/2
  let count = preamble + 2*levels
  let x = vector(count)
  let k = 0
  while k lt count
    if k lt preamble
      let x[k] = lowest - 5*step
    else
      if k lt preamble + levels
        let x[k] = lowest + step*(k - preamble)
      else
        let x[k] = lowest + step*(levels - 1 - (k - preamble - levels))
      end
    end
    let k = k + 1
  end
  let pwl_p = vector(4*count)
  let pwl_n = vector(4*count)
  let k = 0
  while k lt count
    let t_on = period + k*period - edge
    let pwl_p[4*k] = t_on - edge
    let pwl_n[4*k] = t_on - edge
    let pwl_p[4*k + 2] = t_on
    let pwl_n[4*k + 2] = t_on
    let pwl_p[4*k + 3] = cm + x[k]/2
    let pwl_n[4*k + 3] = cm - x[k]/2
    if k gt 0
      let pwl_p[4*k + 1] = cm + x[k - 1]/2
      let pwl_n[4*k + 1] = cm - x[k - 1]/2
    else
      let pwl_p[1] = cm + x[0]/2
      let pwl_n[1] = cm - x[0]/2
    end
    let k = k + 1
  end
  let pwl_p[0] = 0
  let pwl_n[0] = 0
  alter @vinp[pwl] = pwl_p
  alter @vinn[pwl] = pwl_n

  let stop = period*(count + 1) + 0.2e-9
  tran $&tstep $&stop
  linearize v(q)

  * decisions: the first 1 going up and the first 0 going down
  let first_one = -1
  let first_zero = -1
  let disorder = 0
  let k = 0
  while k lt 2*levels
    let j = floor((period + (preamble + k)*period + 1.05e-9)/tstep + 0.5)
    let one = v(q)[j] gt half
    if k lt levels
      if one and (first_one lt 0)
        let first_one = k
      end
      if (not one) and (first_one ge 0)
        let disorder = disorder + 1
      end
    else
      if (not one) and (first_zero lt 0)
        let first_zero = k - levels
      end
      if one and (first_zero ge 0)
        let disorder = disorder + 1
      end
    end
    let k = k + 1
  end
  destroy all
  let runs = runs + 1

  * A switching point is bracketed when each direction changed state inside the staircase.
  let bracketed = (first_one gt 0) and (first_zero gt 0) and (disorder eq 0)
  let point = center
  if bracketed
    let after_zero = lowest + step*(first_one - 0.5)
    let after_one = lowest + step*(levels - 1 - (first_zero - 0.5))
    let point = (after_zero + after_one)/2
    let hysteresis = (after_zero - after_one)/2
  end

  let point_mv = point*1e3
  echo "run $&runs: code $&code, bracketed $&bracketed, switching point $&point_mv mV"

  * next run
  if phase eq 0
    * coarse look at code 16; when it misses, the trim range is exceeded
    if bracketed
      let untrimmed = point
      let first_center = point
      let phase = 1
      let step = fine_step
      let center = point
      let levels = 2*floor((abs(hysteresis) + coarse_step/2 + 2e-3)/fine_step) + 3
      let first_levels = levels
    else
      let failed = 1
      let phase = 4
    end
  else
    if phase eq 1
      * fine look at code 16, kept for the recheck
      if bracketed
        let first_fine = point
        let untrimmed = point
        let measured[16] = 1
        let switching[16] = point
        let previous_code = 16
        let previous_point = point
        * first jump by the nominal trim step, one code at least
        let jump = floor(-point/lsb_guess + 0.5)
        if point lt 0
          let jump = max(1, jump)
        else
          let jump = min(-1, jump)
        end
        let code = max(0, min(31, 16 + jump))
        let center = point + lsb_guess*(code - 16)
        let levels = 2*floor((abs(hysteresis) + 2e-3 + 0.3*abs(center - point))/fine_step) + 3
        let phase = 2
      else
        let failed = 1
        let phase = 4
      end
    else
      if phase eq 2
        if step eq coarse_step
          * a coarse look after a miss, then the fine one at the same code
          if bracketed
            let step = fine_step
            let center = point
            let levels = 2*floor((abs(hysteresis) + coarse_step/2 + 2e-3)/fine_step) + 3
          else
            let failed = 1
            let phase = 4
          end
        else
          if bracketed
            let measured[code] = 1
            let switching[code] = point
            if code ne previous_code
              let slope = (point - previous_point)/(code - previous_code)
              let slope = max(1e-3, min(8e-3, slope))
            end
            let previous_code = code
            let previous_point = point

            * the crossing between two measured neighbours, or the end of the range
            let k = 0
            while k lt 31
              if measured[k] and measured[k + 1]
                if (switching[k] lt 0) and (switching[k + 1] ge 0)
                  let chosen = k
                  if abs(switching[k + 1]) lt abs(switching[k])
                    let chosen = k + 1
                  end
                end
              end
              let k = k + 1
            end
            if measured[31] and (switching[31] lt 0)
              let chosen = 31
            end
            if measured[0] and (switching[0] ge 0)
              let chosen = 0
            end

            if chosen ge 0
              let phase = 3
              let code = 16
              let step = fine_step
              let center = first_center
              let levels = first_levels
            else
              * Toward zero by the local slope, at most four codes, and short of the nearest
              * measured code beyond zero, so no code is seen twice.
              let jump = max(1, min(4, floor(abs(point)/slope + 0.5)))
              let k = 0
              while k lt 32
                if measured[k] and (((point lt 0) and (k gt code) and (switching[k] ge 0)) or ((point ge 0) and (k lt code) and (switching[k] lt 0)))
                  let jump = max(1, min(jump, abs(k - code) - 1))
                end
                let k = k + 1
              end
              if point lt 0
                let code = min(31, code + jump)
              else
                let code = max(0, code - jump)
              end
              let center = point + slope*(code - previous_code)
              let levels = 2*floor((abs(hysteresis) + 2e-3 + 0.3*abs(center - point))/fine_step) + 3
            end
          else
            * missed the prediction: a coarse look at the same code
            let step = coarse_step
            let levels = coarse_levels
          end
        end
      else
        * recheck of code 16 with the first fine staircase
        if bracketed
          let recheck = point - first_fine
        else
          let failed = 1
        end
        let phase = 4
      end
    end
  end
end

* figures, rounded to 10 uV, well below the staircase's step
echo "search_runs = $&runs"
if measured[16]
  let untrimmed_mv = floor(untrimmed*1e5 + 0.5)/100
  echo "untrimmed_mv = $&untrimmed_mv"
end
if (phase eq 4) and (failed eq 0) and (chosen ge 0)
  let recheck_mv = floor(recheck*1e5 + 0.5)/100
  let residual_mv = floor(abs(switching[chosen])*1e5 + 0.5)/100
  let hysteresis_mv = floor(hysteresis*1e5 + 0.5)/100
  echo "trim_code = $&chosen"
  echo "recheck_mv = $&recheck_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  * A different offset at the recheck means the devices moved during the search.
  if abs(recheck) le recheck_tolerance
    echo "residual_mv = $&residual_mv"
  else
    echo "recheck off by more than the tolerance: no residual"
  end
else
  echo "search not complete: no residual"
end
.endc

.end
