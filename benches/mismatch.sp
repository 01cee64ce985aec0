lizard-tick mismatch: comparator offset and array bit weights of one mismatch sample
* ============================================================================
* mismatch.sp   comparator offset and array bit weights
* ============================================================================
.include pins.sp

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
xvdd   vdd    lt_pin_supply volts={vdd}
xvss   vss    lt_pin_supply volts=0

vclk   clksrc 0      pwl(0 0 0.5n 0 0.7n {vdd})
xclk   clksrc clkc   vdd    vss    lt_pin_logic

* ----------------------------------------------------------------------------
* Comparator with its valid detector
* ----------------------------------------------------------------------------
* top plates: 1 kohm and 1.4 pF at VDD/2
vinp   srcp   0      dc {vdd/2}
vinn   srcn   0      dc {vdd/2}
rinp   srcp   inp    1k
rinn   srcn   inn    1k
cinp   inp    vss    1.4p
cinn   inn    vss    1.4p

xcmp   vdd vss inp inn clkc outp outn lt_comparator
xval   vdd vss outp outn dec decb valid lt_valid

* controller-side loads
xvb    valid  vss    vss    vdd    vdd    validbuf sky130_fd_sc_hd__buf_2
xdb    dec    vss    vss    vdd    vdd    decbuf   sky130_fd_sc_hd__buf_2
xdbb   decb   vss    vss    vdd    vdd    decbbuf  sky130_fd_sc_hd__buf_2
xlv    validbuf lt_pin_load
xld    decbuf   lt_pin_load
xldb   decbbuf  lt_pin_load

* ----------------------------------------------------------------------------
* Both array sides, top plates held at VDD/2
* ----------------------------------------------------------------------------
* Every bottom-plate group is driven by its own 1 V AC source. The top plate
* is an AC ground, so each source's current sees its own group alone.
vtopp  topp   0      dc {vdd/2}
vtopn  topn   0      dc {vdd/2}
xcdp   topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 lt_cdac
xcdn   topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 lt_cdac

vbp9   bp9    0      dc 0 ac 1
vbp8   bp8    0      dc 0 ac 1
vbp7   bp7    0      dc 0 ac 1
vbp6   bp6    0      dc 0 ac 1
vbp5   bp5    0      dc 0 ac 1
vbp4   bp4    0      dc 0 ac 1
vbp3   bp3    0      dc 0 ac 1
vbp2   bp2    0      dc 0 ac 1
vbp1   bp1    0      dc 0 ac 1
vbp0   bp0    0      dc 0 ac 1
vbn9   bn9    0      dc 0 ac 1
vbn8   bn8    0      dc 0 ac 1
vbn7   bn7    0      dc 0 ac 1
vbn6   bn6    0      dc 0 ac 1
vbn5   bn5    0      dc 0 ac 1
vbn4   bn4    0      dc 0 ac 1
vbn3   bn3    0      dc 0 ac 1
vbn2   bn2    0      dc 0 ac 1
vbn1   bn1    0      dc 0 ac 1
vbn0   bn0    0      dc 0 ac 1

.save v(outp) v(outn)
+ i(vbp9) i(vbp8) i(vbp7) i(vbp6) i(vbp5) i(vbp4) i(vbp3) i(vbp2) i(vbp1) i(vbp0)
+ i(vbn9) i(vbn8) i(vbn7) i(vbn6) i(vbn5) i(vbn4) i(vbn3) i(vbn2) i(vbn1) i(vbn0)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The offset is found by a binary search on v(inp) - v(inn). Each step starts
* a fresh transient from the precharged operating point, so no decision
* carries charge into the next, and the mismatch sample stays the same for
* the whole run. The search starts at +-200 mV and halves 16 times (6 uV).
* outn falls when inp is above inn plus the offset. A 20 ps largest step
* moved the offset by one search step (6 uV) against 5 ps steps.
.control
set numdgt = 12

* bit-group capacitance at 1 MHz
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
echo "* bit-group capacitance (F), bot9 first" > mismatch_weights.txt
foreach side p n
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let c$side$bit = -imag(i(vb$side$bit))/omega
    print c$side$bit >> mismatch_weights.txt
  end
end

* offset search
let common = @vinp[dc]
set common = "$&common"
set low = -0.2
set high = 0.2
set bracket = 0

foreach edge $low $high
  let plus = $common + $edge/2
  let minus = $common - $edge/2
  alter vinp dc = plus
  alter vinn dc = minus
  tran 5p 2.5n 0 20p
  let decision = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  if (decision gt 0) eq ($edge gt 0)
    let bracket = $bracket + 1
    set bracket = "$&bracket"
  end
  destroy
end

if $bracket = 2
  repeat 16
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let plus = $common + $middle/2
    let minus = $common - $middle/2
    alter vinp dc = plus
    alter vinn dc = minus
    tran 5p 2.5n 0 20p
    let decision = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    if decision gt 0
      set high = "$middle"
    else
      set low = "$middle"
    end
    destroy
  end
  let offset_mv = 1000*($low + $high)/2
  let offset_abs_mv = abs(offset_mv)
  print offset_mv
  print offset_abs_mv
else
  echo "offset outside +-200 mV: no offset figure"
end
.endc

.end
