* ----------------------------------------------------------------------------
* order.sp  orderings of the access, from the macro's own edges
* ----------------------------------------------------------------------------
* The pattern's first write, 0001 to word 0 of row 10 (WLB on column 0, WLA
* on columns 4, 8 and 12), then the read of the same word. Their edges give
* the orderings of the access, as margins in ns. benches/stepping.py runs
* this deck with the step held at 0.05 ns while the sequencer works: with
* 0.25 ns steps the kit gates' edges come out late, by about a tenth of a
* tap a tap at ss.
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/order.spice

.tran 1n {t_end} 0 2n uic
.save v(xmacro.pre_b0) v(xmacro.wpd0) v(xmacro.wl10) v(xmacro.wla4)
.save v(xmacro.vvss3) v(xmacro.wlb0) v(xmacro.sae)

* write edges
.meas tran t_wl_rise   when v(xmacro.wl10)={0.5*vdd}   rise=1 from={tc0}
.meas tran t_wla_rise  when v(xmacro.wla4)={0.5*vdd}   rise=1 from={tc0}
.meas tran t_wla_fall  when v(xmacro.wla4)={0.5*vdd}   fall=1 from={tc0}
.meas tran t_vvss_rise when v(xmacro.vvss3)={0.9*vdd}  rise=1 from={tc0}
.meas tran t_wlb_rise  when v(xmacro.wlb0)={0.1*vdd}   rise=1 from={tc0}
.meas tran t_wlb_fall  when v(xmacro.wlb0)={0.5*vdd}   fall=1 from={tc0}
.meas tran t_wl_fall   when v(xmacro.wl10)={0.5*vdd}   fall=1 from={tc0}

* read edges
.meas tran t_pre_off_read  when v(xmacro.pre_b0)={0.5*vdd} rise=1 from={tc1}
.meas tran t_wl_rise_read  when v(xmacro.wl10)={0.5*vdd}   rise=1 from={tc1}
.meas tran t_sae_fall_read when v(xmacro.sae)={0.5*vdd}    fall=1 from={tc1}
.meas tran t_wl_fall_read  when v(xmacro.wl10)={0.5*vdd}   fall=1 from={tc1}
.meas tran t_wpd_on_read   when v(xmacro.wpd0)={0.5*vdd}   rise=1 from={tc1}

* margins
.meas tran margin_wla_to_vvss_ns     param='(t_vvss_rise-t_wla_fall)*1e9'
.meas tran margin_vvss_to_wlb_ns     param='(t_wlb_rise-t_vvss_rise)*1e9'
.meas tran margin_wlb_to_wl_ns       param='(t_wl_fall-t_wlb_fall)*1e9'
.meas tran margin_pre_off_to_wl_ns   param='(t_wl_rise_read-t_pre_off_read)*1e9'
.meas tran margin_sae_to_wl_read_ns  param='(t_wl_fall_read-t_sae_fall_read)*1e9'
.meas tran margin_wl_to_wpd_read_ns  param='(t_wpd_on_read-t_wl_fall_read)*1e9'
.end
