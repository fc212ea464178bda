apacam word unit: the drawn row and its replica lines in the array, a held word and a one-bit miss
* ----------------------------------------------------------------------------
* word_unit.sp  drawn unit in the array: held word, one-bit miss
* ----------------------------------------------------------------------------
.include $ROOT/benches/common.inc
.include $ROOT/spice/word_row.sp
.include $ROOT/spice/ml_precharge.sp
.include $ROOT/spice/sense_amp.sp
.include $ROOT/spice/sl_driver.sp
.include $ROOT/spice/sl_dummy.sp

* stored word 0xA5C3; the first and third searches key it, the second flips bit 0
.param w0=1 w1=1 w2=0 w3=0 w4=0 w5=0 w6=1 w7=1 w8=1 w9=0 w10=1 w11=0 w12=0 w13=1 w14=0 w15=1

VDD  vdd  0 {vdd}
VDDS vdds 0 {vdd}

* SE: three searches of a 10 ns cycle through a real buffer
VSE ses 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
XSE ses se vdd 0 drv_buf

* SE buffer, search-line enable and PREB, as apacam_core.sp has them
XMSE1 seb se 0 0 sg13_lv_nmos w=2.50u l=0.13u
XMSE2 seb se vdd vdd sg13_lv_pmos w=3.00u l=0.13u
XMSE3 sei seb 0 0 sg13_lv_nmos w=2.00u l=0.13u
XMSE4 sei seb vdd vdd sg13_lv_pmos w=4.00u l=0.13u
CWSE sei 0 10f
XMDN1 doneb sae 0 0 sg13_lv_nmos w=0.50u l=0.13u
XMDN2 doneb sae vdd vdd sg13_lv_pmos w=1.00u l=0.13u
XMDN3 done doneb 0 0 sg13_lv_nmos w=1.00u l=0.13u
XMDN4 done doneb vdd vdd sg13_lv_pmos w=2.00u l=0.13u
XMSL1 slen seb 0 0 sg13_lv_nmos w=1.50u l=0.13u
XMSL2 slen done 0 0 sg13_lv_nmos w=2.00u l=0.13u
XMSL3 slx done vdd vdd sg13_lv_pmos w=8.00u l=0.13u
XMSL4 slen seb slx vdd sg13_lv_pmos w=8.00u l=0.13u
CWSLEN slen 0 10f
XMPB1 pbb sei 0 0 sg13_lv_nmos w=0.40u l=0.13u
XMPB2 pbb sei vdd vdd sg13_lv_pmos w=0.80u l=0.13u
XMPB3 preb pbb 0 0 sg13_lv_nmos w=1.20u l=0.13u
XMPB4 preb pbb vdd vdd sg13_lv_pmos w=2.40u l=0.13u
CWPREB preb 0 10f

* key: the stored word, bit 0 flipped for the second search while SE is low
VK0  key0 0 PWL(0 {w0*vdd} 7n {w0*vdd} 7.1n {(1-w0)*vdd} 17n {(1-w0)*vdd} 17.1n {w0*vdd})
VK1  key1 0 {w1*vdd}
VK2  key2 0 {w2*vdd}
VK3  key3 0 {w3*vdd}
VK4  key4 0 {w4*vdd}
VK5  key5 0 {w5*vdd}
VK6  key6 0 {w6*vdd}
VK7  key7 0 {w7*vdd}
VK8  key8 0 {w8*vdd}
VK9  key9 0 {w9*vdd}
VK10 key10 0 {w10*vdd}
VK11 key11 0 {w11*vdd}
VK12 key12 0 {w12*vdd}
VK13 key13 0 {w13*vdd}
VK14 key14 0 {w14*vdd}
VK15 key15 0 {w15*vdd}

* search-line drivers and the column wires of the other 15 rows
XSL0  key0 slen sl0 slb0 vdd 0 sl_driver
XSL1  key1 slen sl1 slb1 vdd 0 sl_driver
XSL2  key2 slen sl2 slb2 vdd 0 sl_driver
XSL3  key3 slen sl3 slb3 vdd 0 sl_driver
XSL4  key4 slen sl4 slb4 vdd 0 sl_driver
XSL5  key5 slen sl5 slb5 vdd 0 sl_driver
XSL6  key6 slen sl6 slb6 vdd 0 sl_driver
XSL7  key7 slen sl7 slb7 vdd 0 sl_driver
XSL8  key8 slen sl8 slb8 vdd 0 sl_driver
XSL9  key9 slen sl9 slb9 vdd 0 sl_driver
XSL10 key10 slen sl10 slb10 vdd 0 sl_driver
XSL11 key11 slen sl11 slb11 vdd 0 sl_driver
XSL12 key12 slen sl12 slb12 vdd 0 sl_driver
XSL13 key13 slen sl13 slb13 vdd 0 sl_driver
XSL14 key14 slen sl14 slb14 vdd 0 sl_driver
XSL15 key15 slen sl15 slb15 vdd 0 sl_driver
CWSL0  sl0 0 4.5f
CWSLB0  slb0 0 4.5f
CWSL1  sl1 0 4.5f
CWSLB1  slb1 0 4.5f
CWSL2  sl2 0 4.5f
CWSLB2  slb2 0 4.5f
CWSL3  sl3 0 4.5f
CWSLB3  slb3 0 4.5f
CWSL4  sl4 0 4.5f
CWSLB4  slb4 0 4.5f
CWSL5  sl5 0 4.5f
CWSLB5  slb5 0 4.5f
CWSL6  sl6 0 4.5f
CWSLB6  slb6 0 4.5f
CWSL7  sl7 0 4.5f
CWSLB7  slb7 0 4.5f
CWSL8  sl8 0 4.5f
CWSLB8  slb8 0 4.5f
CWSL9  sl9 0 4.5f
CWSLB9  slb9 0 4.5f
CWSL10 sl10 0 4.5f
CWSLB10 slb10 0 4.5f
CWSL11 sl11 0 4.5f
CWSLB11 slb11 0 4.5f
CWSL12 sl12 0 4.5f
CWSLB12 slb12 0 4.5f
CWSL13 sl13 0 4.5f
CWSLB13 slb13 0 4.5f
CWSL14 sl14 0 4.5f
CWSLB14 slb14 0 4.5f
CWSL15 sl15 0 4.5f
CWSLB15 slb15 0 4.5f

* replica search line, key held at 1, on the array's enable
XSLR vdd slen slr slbr vdd 0 sl_driver
CWSLBR slbr 0 4.8f
XSLD slr slrfar 0 sl_dummy

* bit lines at the stored word
VBL0  bl0 0 {w0*vdd}
VBLB0  blb0 0 {(1-w0)*vdd}
VBL1  bl1 0 {w1*vdd}
VBLB1  blb1 0 {(1-w1)*vdd}
VBL2  bl2 0 {w2*vdd}
VBLB2  blb2 0 {(1-w2)*vdd}
VBL3  bl3 0 {w3*vdd}
VBLB3  blb3 0 {(1-w3)*vdd}
VBL4  bl4 0 {w4*vdd}
VBLB4  blb4 0 {(1-w4)*vdd}
VBL5  bl5 0 {w5*vdd}
VBLB5  blb5 0 {(1-w5)*vdd}
VBL6  bl6 0 {w6*vdd}
VBLB6  blb6 0 {(1-w6)*vdd}
VBL7  bl7 0 {w7*vdd}
VBLB7  blb7 0 {(1-w7)*vdd}
VBL8  bl8 0 {w8*vdd}
VBLB8  blb8 0 {(1-w8)*vdd}
VBL9  bl9 0 {w9*vdd}
VBLB9  blb9 0 {(1-w9)*vdd}
VBL10 bl10 0 {w10*vdd}
VBLB10 blb10 0 {(1-w10)*vdd}
VBL11 bl11 0 {w11*vdd}
VBLB11 blb11 0 {(1-w11)*vdd}
VBL12 bl12 0 {w12*vdd}
VBLB12 blb12 0 {(1-w12)*vdd}
VBL13 bl13 0 {w13*vdd}
VBLB13 blb13 0 {(1-w13)*vdd}
VBL14 bl14 0 {w14*vdd}
VBLB14 blb14 0 {(1-w14)*vdd}
VBL15 bl15 0 {w15*vdd}
VBLB15 blb15 0 {(1-w15)*vdd}

* drawn unit: word line low, the word held by its cells
XDUT 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ sei slrfar preb ref sae pre match vdd vdds 0 word_unit
* MATCH: the flag register's input and its wire, as in the core's decks
CM   match 0 10f
.ic v(xdut.xrow.xc0.q)={w0*vdd} v(xdut.xrow.xc0.qb)={(1-w0)*vdd} v(xdut.xrow.xc1.q)={w1*vdd} v(xdut.xrow.xc1.qb)={(1-w1)*vdd} v(xdut.xrow.xc2.q)={w2*vdd} v(xdut.xrow.xc2.qb)={(1-w2)*vdd} v(xdut.xrow.xc3.q)={w3*vdd} v(xdut.xrow.xc3.qb)={(1-w3)*vdd}
+ v(xdut.xrow.xc4.q)={w4*vdd} v(xdut.xrow.xc4.qb)={(1-w4)*vdd} v(xdut.xrow.xc5.q)={w5*vdd} v(xdut.xrow.xc5.qb)={(1-w5)*vdd} v(xdut.xrow.xc6.q)={w6*vdd} v(xdut.xrow.xc6.qb)={(1-w6)*vdd} v(xdut.xrow.xc7.q)={w7*vdd} v(xdut.xrow.xc7.qb)={(1-w7)*vdd}
+ v(xdut.xrow.xc8.q)={w8*vdd} v(xdut.xrow.xc8.qb)={(1-w8)*vdd} v(xdut.xrow.xc9.q)={w9*vdd} v(xdut.xrow.xc9.qb)={(1-w9)*vdd} v(xdut.xrow.xc10.q)={w10*vdd} v(xdut.xrow.xc10.qb)={(1-w10)*vdd} v(xdut.xrow.xc11.q)={w11*vdd} v(xdut.xrow.xc11.qb)={(1-w11)*vdd}
+ v(xdut.xrow.xc12.q)={w12*vdd} v(xdut.xrow.xc12.qb)={(1-w12)*vdd} v(xdut.xrow.xc13.q)={w13*vdd} v(xdut.xrow.xc13.qb)={(1-w13)*vdd} v(xdut.xrow.xc14.q)={w14*vdd} v(xdut.xrow.xc14.qb)={(1-w14)*vdd} v(xdut.xrow.xc15.q)={w15*vdd} v(xdut.xrow.xc15.qb)={(1-w15)*vdd}

* the other 15 rows as loads: word lines high, so that their cells hold the
* bit lines' word from the operating point on
XROW1 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m1 vdd vdds 0 word_row
CM1  m1 0 10f
XROW2 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m2 vdd vdds 0 word_row
CM2  m2 0 10f
XROW3 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m3 vdd vdds 0 word_row
CM3  m3 0 10f
XROW4 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m4 vdd vdds 0 word_row
CM4  m4 0 10f
XROW5 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m5 vdd vdds 0 word_row
CM5  m5 0 10f
XROW6 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m6 vdd vdds 0 word_row
CM6  m6 0 10f
XROW7 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m7 vdd vdds 0 word_row
CM7  m7 0 10f
XROW8 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m8 vdd vdds 0 word_row
CM8  m8 0 10f
XROW9 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m9 vdd vdds 0 word_row
CM9  m9 0 10f
XROW10 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m10 vdd vdds 0 word_row
CM10 m10 0 10f
XROW11 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m11 vdd vdds 0 word_row
CM11 m11 0 10f
XROW12 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m12 vdd vdds 0 word_row
CM12 m12 0 10f
XROW13 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m13 vdd vdds 0 word_row
CM13 m13 0 10f
XROW14 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m14 vdd vdds 0 word_row
CM14 m14 0 10f
XROW15 vdd bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ref sae pre preb m15 vdd vdds 0 word_row
CM15 m15 0 10f

.save v(vdd) v(se) v(sei) v(slen) v(match) v(sae) v(pre) v(preb) v(ref) v(xdut.xrow.ml) v(xdut.mlr) v(slrfar) v(sl0) v(slb0)

.control
set num_threads=1
* noopiter and KLU as the core's loaded decks: the plain Newton start fails at slow
option noopiter klu reltol=1e-3
tran 10p 26n

let vh = v(vdd)[0]/2

* first and third searches: the held word must keep MATCH, the third after a miss
let tsae1 = -1
meas tran tsae1 when v(sae)=$&vh rise=1 td=1n
let tsae3 = -1
meas tran tsae3 when v(sae)=$&vh rise=1 td=21n
let keep_match = 0
let vkeep1 = -1
meas tran vkeep1 find v(match) at=5.8n
let vkeep3 = -1
meas tran vkeep3 find v(match) at=25.8n
if tsae1 < 1n
  echo "error: SAE did not rise in the first search"
  quit 1
end
if tsae3 < 21n
  echo "error: SAE did not rise in the third search"
  quit 1
end
if vkeep1 > vh
  if vkeep3 > vh
    let keep_match = 1
  end
end
echo "keep_match = $&keep_match"

* second search: the one-bit miss must clear MATCH
let tsae2 = -1
meas tran tsae2 when v(sae)=$&vh rise=1 td=11n
let tse2 = -1
meas tran tse2 when v(se)=$&vh rise=1 td=10n
let tclear = -1
meas tran tclear when v(match)=$&vh fall=1 td=11n
let vmiss = 99
meas tran vmiss find v(match) at=15.8n
let clear_miss = 0
if tsae2 < 11n
  echo "error: SAE did not rise in the second search"
  quit 1
end
if tse2 < 10n
  echo "error: SE did not rise for the second search"
  quit 1
end
if tclear > tse2
  if vmiss < vh
    let clear_miss = 1
  end
end
echo "clear_miss = $&clear_miss"
let se_to_sae_ns = (tsae2 - tse2)*1e9
echo "se_to_sae_ns = $&se_to_sae_ns"
if clear_miss > 0
  let access_ns = (tclear - tse2)*1e9
  let sae_to_match_ns = (tclear - tsae2)*1e9
  echo "access_ns = $&access_ns"
  echo "sae_to_match_ns = $&sae_to_match_ns"
end

* line levels at the miss's sense edge
let ml_sae = -1
let ref_sae = -1
meas tran ml_sae find v(xdut.xrow.ml) when v(sae)=$&vh rise=2
meas tran ref_sae find v(ref) when v(sae)=$&vh rise=2
echo "ml_at_sae_v = $&ml_sae"
echo "ref_at_sae_v = $&ref_sae"
.endc
.end
