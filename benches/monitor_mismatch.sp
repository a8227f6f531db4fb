* Monitor spacing path: X - Y before the comparator with one device's threshold moved at a time

.control
set noaskquit
.include monitor_mismatch_devices.sp

* The averagers are not needed here: X and Y are the means of what drives them, as on the monitor bench.
tran 2p 2n
meas tran nominal_ca avg v(xmon.xfront.xspacing.ca) from=0.8n to=2n
meas tran nominal_cb avg v(xmon.xfront.xspacing.cb) from=0.8n to=2n
meas tran nominal_ma avg v(xmon.xfront.xspacingm.ca) from=0.8n to=2n
meas tran nominal_mb avg v(xmon.xfront.xspacingm.cb) from=0.8n to=2n
let nominal_xy = (nominal_ca + nominal_cb - nominal_ma - nominal_mb) / 2
echo figure nominal_xy_v = $&nominal_xy
set nominal = "$&nominal_xy"

* each device at +sigma and -sigma of its threshold, through the model's own delvto
* Every tran starts a new plot, so what must outlive one is kept in variables.
set index = 0
foreach device $devices
  let base = @{$device}[delvto]
  set base = "$&base"
  let sigma = sigmas[$index]
  set sigma = "$&sigma"
  foreach sign 1 -1
    let shifted = $base + $sign * $sigma
    alter @{$device}[delvto] = shifted
    tran 2p 2n
    meas tran shift_ca avg v(xmon.xfront.xspacing.ca) from=0.8n to=2n
    meas tran shift_cb avg v(xmon.xfront.xspacing.cb) from=0.8n to=2n
    meas tran shift_ma avg v(xmon.xfront.xspacingm.ca) from=0.8n to=2n
    meas tran shift_mb avg v(xmon.xfront.xspacingm.cb) from=0.8n to=2n
    let shift_xy = (shift_ca + shift_cb - shift_ma - shift_mb) / 2 - $nominal
    echo figure shift $device $sign $&shift_xy
  end
  alter @{$device}[delvto] = $base
  let next = $index + 1
  set index = "$&next"
end
echo figure done = 1
.endc
