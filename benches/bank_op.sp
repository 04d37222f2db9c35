rubvco bank operating point at every band code
.include ../build/netlist/rubvco_bank.spice
.include ../spice/rubvco_coil.spice
.include band_bits.spice
.param vdd=1.8 vtune=0.8 code=0

* supply and tuning voltage
Vdd vdd 0 {vdd}
Vtune vtune_src 0 {vtune}
Rtune vtune_src vtune 1k

* bank on the secondary, vtune on its centre tap
Xcoil tank_p vdd tank_n sec_p vtune sec_n 0 rubvco_coil
Xdut sec_p sec_n b0 b1 b2 vdd 0 rubvco_bank

.control
set num_threads=1
let worst = 10
let off_count = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  op

  * find the least terminal level of the switches this code turns off
  let rest = $code
  let least = 10
  foreach bit 0 1 2
    let on = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let level_a = v(xdut.a{$bit})
    let level_c = v(xdut.c{$bit})
    echo "bank point code $code bit $bit on $&on a $&level_a c $&level_c"
    if on < 0.5
      if level_a < least
        let least = level_a
      end
      if level_c < least
        let least = level_c
      end
      let off_count = off_count + 1
    end
  end
  if least < 10
    echo "off_bias_v_{$code} = $&least"
    if least < worst
      let worst = least
    end
  end
  destroy all
end

* Codes 0 to 6 hold 12 off switches in all. A count that differs means the
* code decoding above went wrong, so no figure is printed.
if off_count = 12
  echo "off_bias_min_v = $&worst"
else
  echo "error: $&off_count off switches found, 12 expected"
end
.endc
.end
