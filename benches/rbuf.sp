rbuf: ramp DAC and ramp buffer driving the RAMP line

* lbreak and cinject close the loop for the transient and open it at AC
.param lbreak=1n cinject=1e-18

* supplies and references
VDD VDD 0 {vdd}
RDD VDD VDDA 1
VIDD VDDA VDDBUF 0
IREF VDDA IBIAS 1u
VREFH SREFH 0 2.2
RREFH SREFH VREFH 20
VREFL SREFL 0 1.2
RREFL SREFL VREFL 20

* code sequence: 128 (loop gain), 0, 128, 64, 192, 255, 55
VD0 SD0 0 PWL(0 0 19u 0 19.01u {vdd})
VDB0 SDB0 0 PWL(0 {vdd} 19u {vdd} 19.01u 0)
VD1 SD1 0 PWL(0 0 19u 0 19.01u {vdd})
VDB1 SDB1 0 PWL(0 {vdd} 19u {vdd} 19.01u 0)
VD2 SD2 0 PWL(0 0 19u 0 19.01u {vdd})
VDB2 SDB2 0 PWL(0 {vdd} 19u {vdd} 19.01u 0)
VD3 SD3 0 PWL(0 0 19u 0 19.01u {vdd} 22u {vdd} 22.01u 0)
VDB3 SDB3 0 PWL(0 {vdd} 19u {vdd} 19.01u 0 22u 0 22.01u {vdd})
VD4 SD4 0 PWL(0 0 19u 0 19.01u {vdd})
VDB4 SDB4 0 PWL(0 {vdd} 19u {vdd} 19.01u 0)
VD5 SD5 0 PWL(0 0 19u 0 19.01u {vdd})
VDB5 SDB5 0 PWL(0 {vdd} 19u {vdd} 19.01u 0)
VD6 SD6 0 PWL(0 0 11u 0 11.01u {vdd} 22u {vdd} 22.01u 0)
VDB6 SDB6 0 PWL(0 {vdd} 11u {vdd} 11.01u 0 22u 0 22.01u {vdd})
VD7 SD7 0 PWL(0 {vdd} 3u {vdd} 3.01u 0 6u 0 6.01u {vdd} 11u {vdd} 11.01u 0 14u 0 14.01u {vdd} 22u {vdd} 22.01u 0)
VDB7 SDB7 0 PWL(0 0 3u 0 3.01u {vdd} 6u {vdd} 6.01u 0 11u 0 11.01u {vdd} 14u {vdd} 14.01u 0 22u 0 22.01u {vdd})

* level shifter output resistance
RD0 SD0 D0 2k
RDB0 SDB0 DB0 2k
RD1 SD1 D1 2k
RDB1 SDB1 DB1 2k
RD2 SD2 D2 2k
RDB2 SDB2 DB2 2k
RD3 SD3 D3 2k
RDB3 SDB3 DB3 2k
RD4 SD4 D4 2k
RDB4 SDB4 DB4 2k
RD5 SD5 D5 2k
RDB5 SDB5 DB5 2k
RD6 SD6 D6 2k
RDB6 SDB6 DB6 2k
RD7 SD7 D7 2k
RDB7 SDB7 DB7 2k

* device under test
XBIAS IBIAS VBN VBC VDDA 0 bias
XDAC D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 VREFH VREFL DACOUT VDDA 0 ramp_dac
XBUF DACOUT FB RAMP VBN VDDBUF 0 ramp_buffer

* wire estimate, global RAMP line
CLINE RAMP 0 4p

* the four comparators of the slice, input and bias gates
CGATES RAMP 0 60f
CVBN VBN 0 120f
CVBC VBC 0 40f

* loop break, shorted for the transient
LBREAK RAMP FB {lbreak}
CINJECT FB INJECT {cinject}
VINJECT INJECT 0 DC 0 AC 1

* Start the operating point near its answer. Without the hint ngspice falls back to
* gmin stepping, which costs about 2000 iterations on the whole string.
.nodeset v(ibias)=0.8 v(vbn)=0.8 v(ramp)=1.7 v(fb)=1.7

* KLU: with Sparse 1.3 the string's matrix took 25 ms a factorisation at ss_cold (121 s of
* factoring in a 135 s run, against 1.3 s with KLU and the same figures). KLU needs the
* default gmin here: at 1e-15 it found the matrix singular at the AC operating point at
* sf_cold (node n6_0 of the switch tree). The bench holds no sense node that gmin would drain.
.options klu gmin=1e-12

.control
save v(ramp) i(vidd)
tran 20n 27u

* static levels, guard against a stuck DAC or buffer
meas tran level0 avg v(ramp) from=5u to=6u
meas tran level128 avg v(ramp) from=10u to=11u
meas tran level64 avg v(ramp) from=13u to=14u
meas tran level192 avg v(ramp) from=18u to=19u
meas tran level255 avg v(ramp) from=21u to=22u
meas tran level55 avg v(ramp) from=26u to=27u
let lsb = 3.90625m
let level_lsb = vector(6)
let level_lsb[0] = abs(level0 - 1.2)/lsb
let level_lsb[1] = abs(level128 - (1.2 + 128*lsb))/lsb
let level_lsb[2] = abs(level64 - (1.2 + 64*lsb))/lsb
let level_lsb[3] = abs(level192 - (1.2 + 192*lsb))/lsb
let level_lsb[4] = abs(level255 - (1.2 + 255*lsb))/lsb
let level_lsb[5] = abs(level55 - (1.2 + 55*lsb))/lsb
let level_err_lsb = vecmax(level_lsb)

* rising 0 to 128 and 64 to 192, 1 us after the code change
meas tran rise1 find v(ramp) at=7u
meas tran rise2 find v(ramp) at=15u
let settle_lsb = max(abs(rise1 - level128), abs(rise2 - level192))/lsb

* time to stay within 0.5 LSB, from the last sample outside the band
let late1 = (time gt 6u) and (time lt 11u) and (abs(v(ramp) - level128) gt 0.5*lsb)
let late2 = (time gt 14u) and (time lt 19u) and (abs(v(ramp) - level192) gt 0.5*lsb)
let settle_us = max(vecmax(late1*time) - 6u, vecmax(late2*time) - 14u)*1e6

* falling 255 to 55, 2 us after the code change
meas tran fall1 find v(ramp) at=24u
let fall_lsb = abs(fall1 - level55)/lsb

* a level more than 8 LSB off means the steps never happened
if level_err_lsb gt 8
  echo "rbuf: RAMP levels off by more than 8 LSB, settling not judged"
  let settle_lsb = 1000
  let settle_us = 1000
  let fall_lsb = 1000
end

* quiescent current at code 128
meas tran idd avg i(vidd) from=2u to=3u
let idd_ua = idd*1e6

print settle_lsb
print settle_us
print fall_lsb
print level_err_lsb
print idd_ua

* loop gain at code 128
alterparam lbreak=1e9
alterparam cinject=1
reset
save v(ramp) v(fb)
ac dec 50 1 1g

* FB is the inverting input, so A = -RAMP/FB is positive at DC in a negative loop
let a = -v(ramp)/v(fb)
let amag = mag(a)
let aphase = cph(a)*180/pi
meas ac ugf when amag=1
meas ac phase_ugf find aphase when amag=1
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let dc_gain_db = db(amag[0])
if real(a[0]) le 0
  echo "rbuf: loop gain is positive feedback at DC"
  let pm_deg = -180
end

print pm_deg
print ugf_mhz
print dc_gain_db
.endc

.end
