trait-key spread: array differential output, all challenge bits set
* ------------------------------------------------------------------------
* spread.sp  Array spread with all challenge bits set
* ------------------------------------------------------------------------
.include ../cells/tk_array.spice

* supplies
* The arrays and bias have their own source so that their current reads
* alone. IREF is drawn from it as well.
Vdda   vdda   0  {vdd}
Vddd   vddd   0  {vdd}

* reference and bias
Iref   vdda   iref  1u
Xbias  vdda 0 iref vb vc  tk_bias

* challenge drivers
* Every bit set. Each line is driven low by its own standard cell, as the
* controller's boundary drivers do, and feeds the same bit of both arrays.
Vchal  chal  0  0
Xd0   chal 0 0 vddd vddd seln0   sky130_fd_sc_hd__buf_1
Xd1   chal 0 0 vddd vddd seln1   sky130_fd_sc_hd__buf_1
Xd2   chal 0 0 vddd vddd seln2   sky130_fd_sc_hd__buf_1
Xd3   chal 0 0 vddd vddd seln3   sky130_fd_sc_hd__buf_1
Xd4   chal 0 0 vddd vddd seln4   sky130_fd_sc_hd__buf_1
Xd5   chal 0 0 vddd vddd seln5   sky130_fd_sc_hd__buf_1
Xd6   chal 0 0 vddd vddd seln6   sky130_fd_sc_hd__buf_1
Xd7   chal 0 0 vddd vddd seln7   sky130_fd_sc_hd__buf_1
Xd8   chal 0 0 vddd vddd seln8   sky130_fd_sc_hd__buf_1
Xd9   chal 0 0 vddd vddd seln9   sky130_fd_sc_hd__buf_1
Xd10  chal 0 0 vddd vddd seln10  sky130_fd_sc_hd__buf_1
Xd11  chal 0 0 vddd vddd seln11  sky130_fd_sc_hd__buf_1
Xd12  chal 0 0 vddd vddd seln12  sky130_fd_sc_hd__buf_1
Xd13  chal 0 0 vddd vddd seln13  sky130_fd_sc_hd__buf_1
Xd14  chal 0 0 vddd vddd seln14  sky130_fd_sc_hd__buf_1
Xd15  chal 0 0 vddd vddd seln15  sky130_fd_sc_hd__buf_1
Xd16  chal 0 0 vddd vddd seln16  sky130_fd_sc_hd__buf_1
Xd17  chal 0 0 vddd vddd seln17  sky130_fd_sc_hd__buf_1
Xd18  chal 0 0 vddd vddd seln18  sky130_fd_sc_hd__buf_1
Xd19  chal 0 0 vddd vddd seln19  sky130_fd_sc_hd__buf_1
Xd20  chal 0 0 vddd vddd seln20  sky130_fd_sc_hd__buf_1
Xd21  chal 0 0 vddd vddd seln21  sky130_fd_sc_hd__buf_1
Xd22  chal 0 0 vddd vddd seln22  sky130_fd_sc_hd__buf_1
Xd23  chal 0 0 vddd vddd seln23  sky130_fd_sc_hd__buf_1
Xd24  chal 0 0 vddd vddd seln24  sky130_fd_sc_hd__buf_1
Xd25  chal 0 0 vddd vddd seln25  sky130_fd_sc_hd__buf_1
Xd26  chal 0 0 vddd vddd seln26  sky130_fd_sc_hd__buf_1
Xd27  chal 0 0 vddd vddd seln27  sky130_fd_sc_hd__buf_1
Xd28  chal 0 0 vddd vddd seln28  sky130_fd_sc_hd__buf_1
Xd29  chal 0 0 vddd vddd seln29  sky130_fd_sc_hd__buf_1
Xd30  chal 0 0 vddd vddd seln30  sky130_fd_sc_hd__buf_1
Xd31  chal 0 0 vddd vddd seln31  sky130_fd_sc_hd__buf_1
Xd32  chal 0 0 vddd vddd seln32  sky130_fd_sc_hd__buf_1
Xd33  chal 0 0 vddd vddd seln33  sky130_fd_sc_hd__buf_1
Xd34  chal 0 0 vddd vddd seln34  sky130_fd_sc_hd__buf_1
Xd35  chal 0 0 vddd vddd seln35  sky130_fd_sc_hd__buf_1
Xd36  chal 0 0 vddd vddd seln36  sky130_fd_sc_hd__buf_1
Xd37  chal 0 0 vddd vddd seln37  sky130_fd_sc_hd__buf_1
Xd38  chal 0 0 vddd vddd seln38  sky130_fd_sc_hd__buf_1
Xd39  chal 0 0 vddd vddd seln39  sky130_fd_sc_hd__buf_1
Xd40  chal 0 0 vddd vddd seln40  sky130_fd_sc_hd__buf_1
Xd41  chal 0 0 vddd vddd seln41  sky130_fd_sc_hd__buf_1
Xd42  chal 0 0 vddd vddd seln42  sky130_fd_sc_hd__buf_1
Xd43  chal 0 0 vddd vddd seln43  sky130_fd_sc_hd__buf_1
Xd44  chal 0 0 vddd vddd seln44  sky130_fd_sc_hd__buf_1
Xd45  chal 0 0 vddd vddd seln45  sky130_fd_sc_hd__buf_1
Xd46  chal 0 0 vddd vddd seln46  sky130_fd_sc_hd__buf_1
Xd47  chal 0 0 vddd vddd seln47  sky130_fd_sc_hd__buf_1
Xd48  chal 0 0 vddd vddd seln48  sky130_fd_sc_hd__buf_1
Xd49  chal 0 0 vddd vddd seln49  sky130_fd_sc_hd__buf_1
Xd50  chal 0 0 vddd vddd seln50  sky130_fd_sc_hd__buf_1
Xd51  chal 0 0 vddd vddd seln51  sky130_fd_sc_hd__buf_1
Xd52  chal 0 0 vddd vddd seln52  sky130_fd_sc_hd__buf_1
Xd53  chal 0 0 vddd vddd seln53  sky130_fd_sc_hd__buf_1
Xd54  chal 0 0 vddd vddd seln54  sky130_fd_sc_hd__buf_1
Xd55  chal 0 0 vddd vddd seln55  sky130_fd_sc_hd__buf_1
Xd56  chal 0 0 vddd vddd seln56  sky130_fd_sc_hd__buf_1
Xd57  chal 0 0 vddd vddd seln57  sky130_fd_sc_hd__buf_1
Xd58  chal 0 0 vddd vddd seln58  sky130_fd_sc_hd__buf_1
Xd59  chal 0 0 vddd vddd seln59  sky130_fd_sc_hd__buf_1

* arrays
Xarra  vdda 0 vb vc seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8
+ seln9 seln10 seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18
+ seln19 seln20 seln21 seln22 seln23 seln24 seln25 seln26 seln27 seln28
+ seln29 seln30 seln31 seln32 seln33 seln34 seln35 seln36 seln37 seln38
+ seln39 seln40 seln41 seln42 seln43 seln44 seln45 seln46 seln47 seln48
+ seln49 seln50 seln51 seln52 seln53 seln54 seln55 seln56 seln57 seln58
+ seln59 outa tk_array
Xarrb  vdda 0 vb vc seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8
+ seln9 seln10 seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18
+ seln19 seln20 seln21 seln22 seln23 seln24 seln25 seln26 seln27 seln28
+ seln29 seln30 seln31 seln32 seln33 seln34 seln35 seln36 seln37 seln38
+ seln39 seln40 seln41 seln42 seln43 seln44 seln45 seln46 seln47 seln48
+ seln49 seln50 seln51 seln52 seln53 seln54 seln55 seln56 seln57 seln58
+ seln59 outb tk_array

* input multiplexer in operation, comparator input load
Vcal   calin   0  0
Vcaln  calnin  0  {vdd}
Xdcal  calin  0 0 vddd vddd cal   sky130_fd_sc_hd__buf_1
Xdcaln calnin 0 0 vddd vddd caln  sky130_fd_sc_hd__buf_1
Xmux   vdda 0 outa outb cal caln 0 inp inn  tk_inmux
Cinp   inp  0  30f
Cinn   inn  0  30f

.control
op
let dv_all_mv  = (v(outa) - v(outb)) * 1000
let vcm_mv     = (v(outa) + v(outb)) * 500
let i_array_ua = -i(vdda) * 1e6
let vb_mv      = v(vb) * 1000
let vc_mv      = v(vc) * 1000
print dv_all_mv vcm_mv i_array_ua vb_mv vc_mv
.endc
.end
