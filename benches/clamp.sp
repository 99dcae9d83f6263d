clamp: +1 A into VDD of the unpowered rail clamp (10 ns rise, 100 ns, 10 ns fall)
* signoff sim signoff/imapi_clamp.toml clamp --corner C; prints vdd_max_v
* Unpowered: nothing on VDD but the pulse and 100 Mohm to 0 for the operating point ({vdd} is not
* used). The pulse rises in 10 ns, far faster than rc (tau >= 1 us), so the inverter turns XMC
* on and XMC carries the ampere.
* Gear integration: the RF card's non-quasi-static channel (XMC) makes small steps stiff.
.options method=gear

RVDD vdd 0 100meg
IESD 0 vdd pwl(0 0 10n 1 110n 1 120n 0)
XDUT vdd 0 imapi_clamp

.save v(vdd)
.control
tran 0.05n 200n 0 0.2n
let t_end = time[length(time) - 1]
* a failed meas keeps the old value: start from a value no peak can have
let vdd_max = -1
meas tran vdd_max max v(vdd) from=0 to=200n
if t_end >= 199.999n
  if vdd_max > 0
    echo "vdd_max_v = $&vdd_max"
  end
end
.endc
.end
