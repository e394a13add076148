trait-key power: analog supply in operation, by block
* ------------------------------------------------------------------------
* power.sp  Analog supply power of the core, by block
* ------------------------------------------------------------------------
.include ../cells/tk_array.spice

* ========================================================================
* Core blocks
* ========================================================================

* arrays
* Instanced first and in the order of tk_core, so the arrays draw the
* same mismatch as in every bench of the whole core.
Xarra vdda_arrays 0 vb vc seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7
+ seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18
+ seln19 seln20 seln21 seln22 seln23 seln24 seln25 seln26 seln27 seln28
+ seln29 seln30 seln31 seln32 seln33 seln34 seln35 seln36 seln37 seln38
+ seln39 seln40 seln41 seln42 seln43 seln44 seln45 seln46 seln47 seln48
+ seln49 seln50 seln51 seln52 seln53 seln54 seln55 seln56 seln57 seln58
+ seln59 outa tk_array
Xarrb vdda_arrays 0 vb vc seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7
+ seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18
+ seln19 seln20 seln21 seln22 seln23 seln24 seln25 seln26 seln27 seln28
+ seln29 seln30 seln31 seln32 seln33 seln34 seln35 seln36 seln37 seln38
+ seln39 seln40 seln41 seln42 seln43 seln44 seln45 seln46 seln47 seln48
+ seln49 seln50 seln51 seln52 seln53 seln54 seln55 seln56 seln57 seln58
+ seln59 outb tk_array

* bias, switches, DAC, comparator and latch
Xbias  vdda_bias  0 iref vb vc  tk_bias
Xmux   vdda_inmux 0 outa outb cal caln clkc inp inn  tk_inmux
Xdac   vdda_dac   0 vb vc d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 trimp trimn  tk_dac
Xcmp   vdda_comparator 0 clkc inp inn trimp trimn outp_n outn_n  tk_comparator
Xlat   vdda_latch 0 outp_n outn_n q qn  tk_latch

* ========================================================================
* Supplies
* ========================================================================

* Every VDDA load, the reference current included, hangs on its own
* ammeter from the one VDDA source. The comparator's clock gate runs
* from VDDA as in tk_core. VDDD feeds the drivers and the clock buffer,
* which are left out of the analog figures.
* tk_bias has no device on its VDDA pin, so its ammeter reads zero and
* the bias current is the one counted under IREF.
Vdda            vdda             0  {vdd}
Vddd            vddd             0  {vdd}
Varrays         vdda  vdda_arrays      0
Vbias           vdda  vdda_bias        0
Vinmux          vdda  vdda_inmux       0
Vdac            vdda  vdda_dac         0
Vcomparator     vdda  vdda_comparator  0
Vlatch          vdda  vdda_latch       0
Vgatesupply     vdda  vdda_gate        0
Viref           vdda  vdda_iref        0
Iref            vdda_iref  iref  1u

* ========================================================================
* Clock
* ========================================================================

* 12.5 MHz, 1 ns edges, through the clock buffer and the macro's clock gate
Vclk   clkin  0  PULSE(0 {vdd} 20n 1n 1n 39n 80n)
Xclk   clkin 0 0 vddd vddd clk  sky130_fd_sc_hd__clkbuf_4
Xgate  clk gate 0 0 vdda_gate vdda_gate clkc  sky130_fd_sc_hd__dlclkp_1

* gate enable
* High through the operation window, so the comparator fires every cycle
* as in a vote. It falls at 1.32 us while the clock is high, so the fire
* at 1.3 us completes and the comparator's clock is held low after it.
Vgate  gatein  0  PWL(0 {vdd} 1.32u {vdd} 1.321u 0)
Xgaten gatein 0 0 vddd vddd gate  sky130_fd_sc_hd__buf_1

* ========================================================================
* Operation, code 32, every second cell selected
* ========================================================================

Vlo    lo  0  0
Vhi    hi  0  {vdd}
Xcal   lo 0 0 vddd vddd cal   sky130_fd_sc_hd__buf_1
Xcaln  hi 0 0 vddd vddd caln  sky130_fd_sc_hd__buf_1
Xs0   lo 0 0 vddd vddd seln0   sky130_fd_sc_hd__buf_1
Xs1   hi 0 0 vddd vddd seln1   sky130_fd_sc_hd__buf_1
Xs2   lo 0 0 vddd vddd seln2   sky130_fd_sc_hd__buf_1
Xs3   hi 0 0 vddd vddd seln3   sky130_fd_sc_hd__buf_1
Xs4   lo 0 0 vddd vddd seln4   sky130_fd_sc_hd__buf_1
Xs5   hi 0 0 vddd vddd seln5   sky130_fd_sc_hd__buf_1
Xs6   lo 0 0 vddd vddd seln6   sky130_fd_sc_hd__buf_1
Xs7   hi 0 0 vddd vddd seln7   sky130_fd_sc_hd__buf_1
Xs8   lo 0 0 vddd vddd seln8   sky130_fd_sc_hd__buf_1
Xs9   hi 0 0 vddd vddd seln9   sky130_fd_sc_hd__buf_1
Xs10  lo 0 0 vddd vddd seln10  sky130_fd_sc_hd__buf_1
Xs11  hi 0 0 vddd vddd seln11  sky130_fd_sc_hd__buf_1
Xs12  lo 0 0 vddd vddd seln12  sky130_fd_sc_hd__buf_1
Xs13  hi 0 0 vddd vddd seln13  sky130_fd_sc_hd__buf_1
Xs14  lo 0 0 vddd vddd seln14  sky130_fd_sc_hd__buf_1
Xs15  hi 0 0 vddd vddd seln15  sky130_fd_sc_hd__buf_1
Xs16  lo 0 0 vddd vddd seln16  sky130_fd_sc_hd__buf_1
Xs17  hi 0 0 vddd vddd seln17  sky130_fd_sc_hd__buf_1
Xs18  lo 0 0 vddd vddd seln18  sky130_fd_sc_hd__buf_1
Xs19  hi 0 0 vddd vddd seln19  sky130_fd_sc_hd__buf_1
Xs20  lo 0 0 vddd vddd seln20  sky130_fd_sc_hd__buf_1
Xs21  hi 0 0 vddd vddd seln21  sky130_fd_sc_hd__buf_1
Xs22  lo 0 0 vddd vddd seln22  sky130_fd_sc_hd__buf_1
Xs23  hi 0 0 vddd vddd seln23  sky130_fd_sc_hd__buf_1
Xs24  lo 0 0 vddd vddd seln24  sky130_fd_sc_hd__buf_1
Xs25  hi 0 0 vddd vddd seln25  sky130_fd_sc_hd__buf_1
Xs26  lo 0 0 vddd vddd seln26  sky130_fd_sc_hd__buf_1
Xs27  hi 0 0 vddd vddd seln27  sky130_fd_sc_hd__buf_1
Xs28  lo 0 0 vddd vddd seln28  sky130_fd_sc_hd__buf_1
Xs29  hi 0 0 vddd vddd seln29  sky130_fd_sc_hd__buf_1
Xs30  lo 0 0 vddd vddd seln30  sky130_fd_sc_hd__buf_1
Xs31  hi 0 0 vddd vddd seln31  sky130_fd_sc_hd__buf_1
Xs32  lo 0 0 vddd vddd seln32  sky130_fd_sc_hd__buf_1
Xs33  hi 0 0 vddd vddd seln33  sky130_fd_sc_hd__buf_1
Xs34  lo 0 0 vddd vddd seln34  sky130_fd_sc_hd__buf_1
Xs35  hi 0 0 vddd vddd seln35  sky130_fd_sc_hd__buf_1
Xs36  lo 0 0 vddd vddd seln36  sky130_fd_sc_hd__buf_1
Xs37  hi 0 0 vddd vddd seln37  sky130_fd_sc_hd__buf_1
Xs38  lo 0 0 vddd vddd seln38  sky130_fd_sc_hd__buf_1
Xs39  hi 0 0 vddd vddd seln39  sky130_fd_sc_hd__buf_1
Xs40  lo 0 0 vddd vddd seln40  sky130_fd_sc_hd__buf_1
Xs41  hi 0 0 vddd vddd seln41  sky130_fd_sc_hd__buf_1
Xs42  lo 0 0 vddd vddd seln42  sky130_fd_sc_hd__buf_1
Xs43  hi 0 0 vddd vddd seln43  sky130_fd_sc_hd__buf_1
Xs44  lo 0 0 vddd vddd seln44  sky130_fd_sc_hd__buf_1
Xs45  hi 0 0 vddd vddd seln45  sky130_fd_sc_hd__buf_1
Xs46  lo 0 0 vddd vddd seln46  sky130_fd_sc_hd__buf_1
Xs47  hi 0 0 vddd vddd seln47  sky130_fd_sc_hd__buf_1
Xs48  lo 0 0 vddd vddd seln48  sky130_fd_sc_hd__buf_1
Xs49  hi 0 0 vddd vddd seln49  sky130_fd_sc_hd__buf_1
Xs50  lo 0 0 vddd vddd seln50  sky130_fd_sc_hd__buf_1
Xs51  hi 0 0 vddd vddd seln51  sky130_fd_sc_hd__buf_1
Xs52  lo 0 0 vddd vddd seln52  sky130_fd_sc_hd__buf_1
Xs53  hi 0 0 vddd vddd seln53  sky130_fd_sc_hd__buf_1
Xs54  lo 0 0 vddd vddd seln54  sky130_fd_sc_hd__buf_1
Xs55  hi 0 0 vddd vddd seln55  sky130_fd_sc_hd__buf_1
Xs56  lo 0 0 vddd vddd seln56  sky130_fd_sc_hd__buf_1
Xs57  hi 0 0 vddd vddd seln57  sky130_fd_sc_hd__buf_1
Xs58  lo 0 0 vddd vddd seln58  sky130_fd_sc_hd__buf_1
Xs59  hi 0 0 vddd vddd seln59  sky130_fd_sc_hd__buf_1
Xd0   lo 0 0 vddd vddd d0     sky130_fd_sc_hd__buf_1
Xd1   lo 0 0 vddd vddd d1     sky130_fd_sc_hd__buf_1
Xd2   lo 0 0 vddd vddd d2     sky130_fd_sc_hd__buf_1
Xd3   lo 0 0 vddd vddd d3     sky130_fd_sc_hd__buf_1
Xd4   lo 0 0 vddd vddd d4     sky130_fd_sc_hd__buf_1
Xd5   hi 0 0 vddd vddd d5     sky130_fd_sc_hd__buf_1

.control
save v(vdda) vdda#branch varrays#branch vbias#branch vinmux#branch vdac#branch vcomparator#branch vlatch#branch vgatesupply#branch viref#branch
tran 5n 1.74u

* operation window
meas tran i_analog     avg i(vdda)        from=0.66u to=1.3u
meas tran i_arrays     avg i(varrays)     from=0.66u to=1.3u
meas tran i_bias       avg i(vbias)       from=0.66u to=1.3u
meas tran i_inmux      avg i(vinmux)      from=0.66u to=1.3u
meas tran i_dac        avg i(vdac)        from=0.66u to=1.3u
meas tran i_comparator avg i(vcomparator) from=0.66u to=1.3u
meas tran i_latch      avg i(vlatch)      from=0.66u to=1.3u
meas tran i_gate       avg i(vgatesupply) from=0.66u to=1.3u
meas tran i_iref       avg i(viref)       from=0.66u to=1.3u

* gated window
* Starts two periods after the last reset, once the arrays have
* recovered from the last kick.
meas tran i_idle       avg i(vdda)        from=1.5u to=1.74u

let supply = v(vdda)
let p_analog_uw     = -i_analog     * supply[0] * 1e6
let p_arrays_uw     =  i_arrays     * supply[0] * 1e6
let p_bias_uw       =  i_bias       * supply[0] * 1e6
let p_inmux_uw      =  i_inmux      * supply[0] * 1e6
let p_dac_uw        =  i_dac        * supply[0] * 1e6
let p_comparator_uw =  i_comparator * supply[0] * 1e6
let p_latch_uw      =  i_latch      * supply[0] * 1e6
let p_gate_uw       =  i_gate       * supply[0] * 1e6
let p_iref_uw       =  i_iref       * supply[0] * 1e6
let p_blocks_sum_uw = p_arrays_uw + p_bias_uw + p_inmux_uw + p_dac_uw + p_comparator_uw + p_latch_uw + p_gate_uw + p_iref_uw
let p_blocks_diff_uw = p_blocks_sum_uw - p_analog_uw
let p_idle_uw       = -i_idle       * supply[0] * 1e6

print p_analog_uw
print p_arrays_uw
print p_bias_uw
print p_inmux_uw
print p_dac_uw
print p_comparator_uw
print p_latch_uw
print p_gate_uw
print p_iref_uw
print p_blocks_sum_uw
print p_blocks_diff_uw
print p_idle_uw
.endc
.end
