* Verilog-A model of the LDO (OpenVAF -> OSDI) at the points of its fit: an operating
* point per (temperature, load, VIN) of the grid, VREF an ideal source as in
* ldo_va_fit.spice.  No `reset` here; the temperature is set at every point anyway.
VIN vin 0 dc 3.3
VREF vref 0 dc {VREF}
NLDO vin vref vout 0 ldofit
IL vout 0 dc 0
{MODEL}
.control
pre_osdi {OSDI}
foreach t {TEMPS}
  foreach il {LOADS}
    alter IL dc=$il
    foreach v {VINS}
      alter VIN dc=$v
      option temp=$t
      op
      let vo = v(vout)
      let iq = -i(VIN) - $il
      echo "@r temp=$t il=$il vin=$v vout=$&vo iq=$&iq"
    end
  end
end
.endc
.end
