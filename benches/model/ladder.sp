KISTRA model ladder runs
* ---------------------------------------------------------------------------
* ladder.sp: string current, taps, resistances and standby leakage
* ---------------------------------------------------------------------------

.include @header@
.include @cells@
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Supply, code, enable and test current
* ---------------------------------------------------------------------------

vdd     vdd     0  pwl(0 0 20u {vdd})
vlogic  vlogic  0  pwl(0 0 20u {vdd})

vcode3  c3      0  pwl(0 0 20u 0)
vcode2  c2      0  pwl(0 0 20u 0)
vcode1  c1      0  pwl(0 0 20u 0)
vcode0  c0      0  pwl(0 0 20u 0)
rcode3  c3      code[3]  1k
rcode2  c2      code[2]  1k
rcode1  c1      code[1]  1k
rcode0  c0      code[0]  1k

ven     enable  0  pwl(0 0 20u {vdd})
ren     enable  en  1k

itest   0       vref  pwl(0 0 1u 0)

* ---------------------------------------------------------------------------
* Ladder and decoder
* ---------------------------------------------------------------------------

xdecoder  vlogic 0 code[3] code[2] code[1] code[0]
+         sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8]
+         sel[7]  sel[6]  sel[5]  sel[4]  sel[3]  sel[2]  sel[1] sel[0]   kistra_decoder
xladder   vdd 0 en
+         sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8]
+         sel[7]  sel[6]  sel[5]  sel[4]  sel[3]  sel[2]  sel[1] sel[0]
+         vref                                                kistra_ladder
cwire_vref  vref  0  15f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* The codes follow one another, each held 60 us with 1 us edges on its pins.
* In each code the test current into vref is 0, then +2 nA, then -2 nA, each
* held 20 us, and vref is the mean of the last 5 us of each. The two signs
* cancel the bend of the switch's resistance with vref. After code 15 en
* falls, and the string's and decoder's leakage is the mean of the last
* 50 us of the 150 us that follow.
.control
set num_threads=1
save v(vref) i(vdd) i(vlogic)

let opening  = 100u
let period   = 60u
let edge     = 1u
let average  = 5u
let current  = 2n
let negative = -current
let quiet    = 150u
let leak     = 50u

* code pins and test current
let code = 0
let t    = opening
set points_3 = ( 0 0 20u 0 )
set points_2 = ( 0 0 20u 0 )
set points_1 = ( 0 0 20u 0 )
set points_0 = ( 0 0 20u 0 )
set points_i = ( 0 0 $&opening 0 )
while code < 16
  let b3 = supply*(floor(code/8) - 2*floor(code/16))
  let b2 = supply*(floor(code/4) - 2*floor(code/8))
  let b1 = supply*(floor(code/2) - 2*floor(code/4))
  let b0 = supply*(code - 2*floor(code/2))
  let t_code      = t + edge
  let t_plus      = t + period/3
  let t_plus_end  = t_plus + edge
  let t_minus     = t + 2*period/3
  let t_minus_end = t_minus + edge
  let t_end       = t + period
  let t_zero      = t_end - edge
  if code > 0
    set points_3 = ( $points_3 $&t $&previous_3 $&t_code $&b3 )
    set points_2 = ( $points_2 $&t $&previous_2 $&t_code $&b2 )
    set points_1 = ( $points_1 $&t $&previous_1 $&t_code $&b1 )
    set points_0 = ( $points_0 $&t $&previous_0 $&t_code $&b0 )
  end
  set points_i = ( $points_i $&t_plus 0 $&t_plus_end $&current $&t_minus $&current $&t_minus_end $&negative $&t_zero $&negative $&t_end 0 )
  let previous_3 = b3
  let previous_2 = b2
  let previous_1 = b1
  let previous_0 = b0
  let t    = t_end
  let code = code + 1
end
alter @vcode3[pwl] = [ $points_3 ]
alter @vcode2[pwl] = [ $points_2 ]
alter @vcode1[pwl] = [ $points_1 ]
alter @vcode0[pwl] = [ $points_0 ]
alter @itest[pwl]  = [ $points_i ]
let t_off  = t + edge
let finish = t + quiet
alter @ven[pwl] = [ 0 0 20u $&supply $&t $&supply $&t_off 0 ]
tran 0.5u $&finish 0 2u

* tap of each code
let code = 0
let t    = opening
while code < 16
  let open_to  = t + period/3
  let plus_to  = t + 2*period/3
  let minus_to = t + period - edge
  let open_from  = open_to - average
  let plus_from  = plus_to - average
  let minus_from = minus_to - average
  let open  = 1e9
  let plus  = 1e9
  let minus = 1e9
  meas tran open  avg v(vref) from=$&open_from  to=$&open_to
  meas tran plus  avg v(vref) from=$&plus_from  to=$&plus_to
  meas tran minus avg v(vref) from=$&minus_from to=$&minus_to
  let resistance = (plus - minus)/(2*current)
  echo "tap code=$&code open=$&open resistance=$&resistance vdd=$&supply"
  let t    = t + period
  let code = code + 1
end

* string current, code 0 held and no test current
* The decoder has a supply of its own, so that its leakage stays out of the
* string current, of which the switch term is a small remainder.
let quiet_to   = opening
let quiet_from = quiet_to - average
let supply_current = 1e9
meas tran supply_current avg i(vdd) from=$&quiet_from to=$&quiet_to
let string_current = -supply_current
echo "string current=$&string_current vdd=$&supply"

* standby leakage, en low
let leak_from = finish - leak
let string_leak  = 1e9
let decoder_leak = 1e9
meas tran string_leak  avg i(vdd)    from=$&leak_from to=$&finish
meas tran decoder_leak avg i(vlogic) from=$&leak_from to=$&finish
let into_string  = -string_leak
let into_decoder = -decoder_leak
echo "leakage string=$&into_string decoder=$&into_decoder vdd=$&supply"
.endc

.end
