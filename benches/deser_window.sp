Deserializer: capture window of the word clock against the data clock
* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCKS
* clk crosses vdd/2 at 1.0 ns + k * 1.333 ns with 40 ps edges through 50 ohm. The word clock
* clk_div4 is moved by the control loop below, its rising edge crossing at 1.0 ns + phase + k * 5.333 ns.
Vclk clk_src 0 PULSE(0 {vdd} 0.98n 40p 40p 626.67p 1.33333n)
Rclk clk_src clk 50
Vdiv4 div4_src 0 PULSE(0 {vdd} 0.98n 40p 40p 2.62667n 5.33333n)
Rdiv4 div4_src clk_div4 50
Vdiv2 div2_src 0 0
Rdiv2 div2_src clk_div2 50

* STIMULUS
* Slicer outputs: d changes 150 ps after every clk edge, e a quarter period later. Both carry
* a 16-bit de Bruijn cycle, in which every 4-bit window is unique, so a word tells which bits it holds.
Vd d_src 0 PWL(
+ 0 0 5.1250n 0 5.1750n {vdd} 6.4583n {vdd} 6.5083n 0 9.1250n 0
+ 9.1750n {vdd} 11.7917n {vdd} 11.8417n 0 13.1250n 0 13.1750n {vdd} 14.4583n {vdd}
+ 14.5083n 0 15.7917n 0 15.8417n {vdd} 21.1250n {vdd} 21.1750n 0 26.4583n 0
+ 26.5083n {vdd} 27.7917n {vdd} 27.8417n 0 )
Ve e_src 0 PWL(
+ 0 0 5.4583n 0 5.5083n {vdd} 6.7917n {vdd} 6.8417n 0 8.1250n 0
+ 8.1750n {vdd} 9.4583n {vdd} 9.5083n 0 12.1250n 0 12.1750n {vdd} 14.7917n {vdd}
+ 14.8417n 0 16.1250n 0 16.1750n {vdd} 21.4583n {vdd} 21.5083n 0 26.7917n 0
+ 26.8417n {vdd} 28.1250n {vdd} 28.1750n 0 )
Rd d_src d 500
Re e_src e 500

* DEVICE UNDER TEST
Xdes d e clk clk_div2 clk_div4 dout3 dout2 dout1 dout0 eout3 eout2 eout1 eout0 vdd 0 deserializer

* LOADS
Co0 dout0 0 5f
Co1 dout1 0 5f
Co2 dout2 0 5f
Co3 dout3 0 5f
Co4 eout0 0 5f
Co5 eout1 0 5f
Co6 eout2 0 5f
Co7 eout3 0 5f

* MEASURES
.control
set num_threads=1
compose seq_d values 0 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1
compose seq_e values 0 0 0 0 1 0 1 0 0 1 1 0 1 1 1 1
let period = 1.33333e-9
let coarse = 16
let fine = 6
let runs = coarse + 2*fine
let first_index = vector(coarse)
let count = 0
let phase = 0
let low = 0
let high = 0
let index_low = -1
let zone_low_start = 0
let zone_high_start = 0
let zone_start = 0
let zone_end = 0
let c = 0
let vdd_value = 0
* vectors made before the first analysis live in the constants plot and survive destroy
op
let vdd_value = v(vdd)
destroy all
while count lt runs
  if count lt coarse
    let phase = count*period/coarse
  else
    let phase = (low + high)/2
  end
  let td = 0.98e-9 + phase
  alter @Vdiv4[pulse] = [ 0 $&vdd_value $&td 40p 40p 2.62667n 5.33333n ]
  tran 4p 20n
  let half = vdd_value/2

  * third word edge, read 2.5 ns later
  meas tran word_edge when v(clk_div4)=$&half rise=3
  let ts = word_edge + 2.5e-9
  meas tran w0 find v(dout0) at=$&ts
  meas tran w1 find v(dout1) at=$&ts
  meas tran w2 find v(dout2) at=$&ts
  meas tran w3 find v(dout3) at=$&ts
  meas tran x0 find v(eout0) at=$&ts
  meas tran x1 find v(eout1) at=$&ts
  meas tran x2 find v(eout2) at=$&ts
  meas tran x3 find v(eout3) at=$&ts
  let index_d = -1
  let index_e = -1
  let r = 0
  while r lt 16
    let hit_d = (seq_d[r] eq (w0 gt half))
    let hit_d = hit_d*(seq_d[r + 1 - 16*floor((r + 1)/16)] eq (w1 gt half))
    let hit_d = hit_d*(seq_d[r + 2 - 16*floor((r + 2)/16)] eq (w2 gt half))
    let hit_d = hit_d*(seq_d[r + 3 - 16*floor((r + 3)/16)] eq (w3 gt half))
    let hit_e = (seq_e[r] eq (x0 gt half))
    let hit_e = hit_e*(seq_e[r + 1 - 16*floor((r + 1)/16)] eq (x1 gt half))
    let hit_e = hit_e*(seq_e[r + 2 - 16*floor((r + 2)/16)] eq (x2 gt half))
    let hit_e = hit_e*(seq_e[r + 3 - 16*floor((r + 3)/16)] eq (x3 gt half))
    if hit_d
      let index_d = r
    end
    if hit_e
      let index_e = r
    end
    let r = r + 1
  end
  * an edge word that disagrees with its data word counts as a miss
  if index_e ne index_d
    let index_d = -1
  end
  echo "phase $&phase first bit $&index_d"

  * coarse sweep, then bisection of both boundaries of the forbidden zone
  if count lt coarse
    let first_index[count] = index_d
    if count eq coarse - 1
      let c = 0
      while c lt coarse - 1
        if index_low lt 0
          if first_index[c] ge 0
            if first_index[c + 1] ne first_index[c]
              let index_low = first_index[c]
              let low = c*period/coarse
              let high = (c + 1)*period/coarse
              let zone_low_start = low
            end
          end
        end
        let c = c + 1
      end
      let c = coarse - 1
      while c gt 0
        if first_index[c] eq index_low + 1 - 16*floor((index_low + 1)/16)
          let zone_high_start = c*period/coarse
        end
        let c = c - 1
      end
    end
  else
    if count lt coarse + fine
      if index_d eq index_low
        let low = phase
      else
        let high = phase
      end
      if count eq coarse + fine - 1
        let zone_start = low
        let low = zone_low_start
        let high = zone_high_start
      end
    else
      if index_d eq index_low + 1 - 16*floor((index_low + 1)/16)
        let high = phase
      else
        let low = phase
      end
      let zone_end = high
    end
  end
  destroy all
  let count = count + 1
end
let zone_width = zone_end - zone_start
print index_low zone_start zone_end zone_width
.endc
.end
