rstring temperature coefficient
vdd vdd 0 {vdd}
vlow low 0 0

* code 0
i0 0 force0 20.4u
xs0 force0 sense0 0 hi0 lo lo lo lo lo lo lo hi0 lo lo lo lo lo lo lo rstring
rc0 vdd hi0 1k

* code 28
i28 0 force28 20.4u
xs28 force28 sense28 0 lo lo lo hi28 lo lo lo lo lo lo lo lo hi28 lo lo lo rstring
rc28 vdd hi28 1k

* code 63
i63 0 force63 20.4u
xs63 force63 sense63 0 lo lo lo lo lo lo lo hi63 lo lo lo lo lo lo lo hi63 rstring
rc63 vdd hi63 1k

rlow low lo 1k

.control
save sense0 sense28 sense63
foreach code 0 28 63
  foreach temp -40 27 125
    option temp=$temp
    op
    let r_$temp = v(sense$code)/20.4e-6
  end
  let tc_cold = (r_27 - r_-40)/r_27/67*1e6
  let tc_hot = (r_125 - r_27)/r_27/98*1e6
  let k_cold = r_-40/1e3
  let k_room = r_27/1e3
  let k_hot = r_125/1e3
  echo "r_code{$code}_cold_kohm = $&k_cold"
  echo "r_code{$code}_kohm = $&k_room"
  echo "r_code{$code}_hot_kohm = $&k_hot"
  echo "tc_code{$code}_cold_ppm = $&tc_cold"
  echo "tc_code{$code}_hot_ppm = $&tc_hot"
end
.endc
.end
