replica core copy error after extraction

.include benches/replica_core.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f replica_core.dat
let supply = @vdd[dc]
let mid = supply / 2
let high = supply - 0.25
foreach ratio 1 10
  if $ratio = 1
    alter vrange dc=0
    let first = -7
  else
    alter vrange dc=$&supply
    let first = -6
  end
  let last = first + 2
  foreach where 0.25 $&mid $&high
    alter vset dc=$where
    foreach sense 1 -1
      alter vdir dc=$sense
      dc vlog $&first $&last 0.2
      let ratio = v(lg) * 0 + $ratio
      let setpoint = v(lg) * 0 + v(set)
      let iwe = v(dir) * exp(v(lg) * ln(10))
      let iout = i(viout)
      let xp_yp = v(xp) - v(yp)
      let xn_yn = v(xn) - v(yn)
      let we = v(we)
      wrdata replica_core.dat ratio setpoint iwe iout we xp_yp xn_yn
    end
  end
end
.endc
.end
