* ctdsm_dac1 charge per transition of every unit, by old and new bit

.param iunit=42.3u vh=0.7 vc=0.85 period=3.125n edge=50p
.options reltol=1e-5

Vdd vdd 0 {vdd}
Vss vss 0 0
Vh vh 0 {vh}
Vc vc 0 {vc}
Ibias vdd ibias {iunit}
Voutp outp 0 0.7
Voutn outn 0 0.6

* BITS
* Unit u plays 0 0 1 1 0 0 1 0 1 1 0 0 in periods 12u to 12u+11, one bit a
* period with its edge at the period start, and rests on outn otherwise.
Vd0 d0 0 pwl(0 0 {2*period} 0 {2*period+edge} {vdd} {4*period} {vdd} {4*period+edge} 0 {6*period} 0 {6*period+edge} {vdd} {7*period} {vdd} {7*period+edge} 0 {8*period} 0 {8*period+edge} {vdd} {10*period} {vdd} {10*period+edge} 0)
Vd1 d1 0 pwl(0 0 {14*period} 0 {14*period+edge} {vdd} {16*period} {vdd} {16*period+edge} 0 {18*period} 0 {18*period+edge} {vdd} {19*period} {vdd} {19*period+edge} 0 {20*period} 0 {20*period+edge} {vdd} {22*period} {vdd} {22*period+edge} 0)
Vd2 d2 0 pwl(0 0 {26*period} 0 {26*period+edge} {vdd} {28*period} {vdd} {28*period+edge} 0 {30*period} 0 {30*period+edge} {vdd} {31*period} {vdd} {31*period+edge} 0 {32*period} 0 {32*period+edge} {vdd} {34*period} {vdd} {34*period+edge} 0)
Vd3 d3 0 pwl(0 0 {38*period} 0 {38*period+edge} {vdd} {40*period} {vdd} {40*period+edge} 0 {42*period} 0 {42*period+edge} {vdd} {43*period} {vdd} {43*period+edge} 0 {44*period} 0 {44*period+edge} {vdd} {46*period} {vdd} {46*period+edge} 0)
Vd4 d4 0 pwl(0 0 {50*period} 0 {50*period+edge} {vdd} {52*period} {vdd} {52*period+edge} 0 {54*period} 0 {54*period+edge} {vdd} {55*period} {vdd} {55*period+edge} 0 {56*period} 0 {56*period+edge} {vdd} {58*period} {vdd} {58*period+edge} 0)
Vd5 d5 0 pwl(0 0 {62*period} 0 {62*period+edge} {vdd} {64*period} {vdd} {64*period+edge} 0 {66*period} 0 {66*period+edge} {vdd} {67*period} {vdd} {67*period+edge} 0 {68*period} 0 {68*period+edge} {vdd} {70*period} {vdd} {70*period+edge} 0)
Vd6 d6 0 pwl(0 0 {74*period} 0 {74*period+edge} {vdd} {76*period} {vdd} {76*period+edge} 0 {78*period} 0 {78*period+edge} {vdd} {79*period} {vdd} {79*period+edge} 0 {80*period} 0 {80*period+edge} {vdd} {82*period} {vdd} {82*period+edge} 0)
Vd7 d7 0 pwl(0 0 {86*period} 0 {86*period+edge} {vdd} {88*period} {vdd} {88*period+edge} 0 {90*period} 0 {90*period+edge} {vdd} {91*period} {vdd} {91*period+edge} 0 {92*period} 0 {92*period+edge} {vdd} {94*period} {vdd} {94*period+edge} 0)
Vdb0 db0 0 pwl(0 {vdd} {2*period} {vdd} {2*period+edge} 0 {4*period} 0 {4*period+edge} {vdd} {6*period} {vdd} {6*period+edge} 0 {7*period} 0 {7*period+edge} {vdd} {8*period} {vdd} {8*period+edge} 0 {10*period} 0 {10*period+edge} {vdd})
Vdb1 db1 0 pwl(0 {vdd} {14*period} {vdd} {14*period+edge} 0 {16*period} 0 {16*period+edge} {vdd} {18*period} {vdd} {18*period+edge} 0 {19*period} 0 {19*period+edge} {vdd} {20*period} {vdd} {20*period+edge} 0 {22*period} 0 {22*period+edge} {vdd})
Vdb2 db2 0 pwl(0 {vdd} {26*period} {vdd} {26*period+edge} 0 {28*period} 0 {28*period+edge} {vdd} {30*period} {vdd} {30*period+edge} 0 {31*period} 0 {31*period+edge} {vdd} {32*period} {vdd} {32*period+edge} 0 {34*period} 0 {34*period+edge} {vdd})
Vdb3 db3 0 pwl(0 {vdd} {38*period} {vdd} {38*period+edge} 0 {40*period} 0 {40*period+edge} {vdd} {42*period} {vdd} {42*period+edge} 0 {43*period} 0 {43*period+edge} {vdd} {44*period} {vdd} {44*period+edge} 0 {46*period} 0 {46*period+edge} {vdd})
Vdb4 db4 0 pwl(0 {vdd} {50*period} {vdd} {50*period+edge} 0 {52*period} 0 {52*period+edge} {vdd} {54*period} {vdd} {54*period+edge} 0 {55*period} 0 {55*period+edge} {vdd} {56*period} {vdd} {56*period+edge} 0 {58*period} 0 {58*period+edge} {vdd})
Vdb5 db5 0 pwl(0 {vdd} {62*period} {vdd} {62*period+edge} 0 {64*period} 0 {64*period+edge} {vdd} {66*period} {vdd} {66*period+edge} 0 {67*period} 0 {67*period+edge} {vdd} {68*period} {vdd} {68*period+edge} 0 {70*period} 0 {70*period+edge} {vdd})
Vdb6 db6 0 pwl(0 {vdd} {74*period} {vdd} {74*period+edge} 0 {76*period} 0 {76*period+edge} {vdd} {78*period} {vdd} {78*period+edge} 0 {79*period} 0 {79*period+edge} {vdd} {80*period} {vdd} {80*period+edge} 0 {82*period} 0 {82*period+edge} {vdd})
Vdb7 db7 0 pwl(0 {vdd} {86*period} {vdd} {86*period+edge} 0 {88*period} 0 {88*period+edge} {vdd} {90*period} {vdd} {90*period+edge} 0 {91*period} 0 {91*period+edge} {vdd} {92*period} {vdd} {92*period+edge} 0 {94*period} 0 {94*period+edge} {vdd})

Xdut ibias outp outn d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vh vc vss ctdsm_dac1

* Test current into unit 0's switched nodes, for their capacitance
Iac0 xdut.xu0_u0 0 dc 0 ac 0
Iac1 xdut.xu0_u1 0 dc 0 ac 0

.control
set num_threads=1
let period = 3.125e-9
let iunit = 42.3e-6
echo "setup iunit=$&iunit period=$&period"

* PLACES
* outp 0.1 V above outn at three places in the loop node range
foreach low 0.6 0.65 0.7
  reset
  let high = $low + 0.1
  alter voutn dc = $low
  alter voutp dc = $&high

  * capacitance of unit 0's switched nodes at 100 MHz, steered to outn
  alter iac0 acmag = 1
  ac lin 1 100meg 100meg
  let cap0 = abs(imag(1 / v(xdut.xu0_u0))) / (2 * pi * 100e6)
  set cap0 = "$&cap0"
  alter iac0 acmag = 0
  alter iac1 acmag = 1
  ac lin 1 100meg 100meg
  let cap1 = abs(imag(1 / v(xdut.xu0_u1))) / (2 * pi * 100e6)
  alter iac1 acmag = 0
  echo "cap unit=0 low=$low segment0=$cap0 segment1=$&cap1"

  tran 2p 300n 0 10p
  let diff = i(voutn) - i(voutp)
  let unit = 0
  while unit < 8
    let k = 1
    while k < 12
      let t0 = (12 * unit + k) * period
      let t1 = t0 + period
      meas tran q integ diff from=$&t0 to=$&t1
      echo "charge unit=$&unit low=$low period=$&k q=$&q"
      let k = k + 1
    end
    let unit = unit + 1
  end

  * unit 0's switched nodes late in period 3 (on outp) and period 5 (on outn)
  meas tran p0 avg v(xdut.xu0_u0) from=11.25n to=12.5n
  meas tran n0 avg v(xdut.xu0_u0) from=17.5n to=18.75n
  meas tran p1 avg v(xdut.xu0_u1) from=11.25n to=12.5n
  meas tran n1 avg v(xdut.xu0_u1) from=17.5n to=18.75n
  echo "node unit=0 low=$low segment0=$&p0 $&n0 segment1=$&p1 $&n1"
  destroy all
end
.endc

.end
