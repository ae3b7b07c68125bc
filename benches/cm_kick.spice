rigtune common-mode kick with a tuner's terminations

.include spice/rigtune.spice
.include benches/mixer_load.spice

.include benches/supply.spice

* balun with its centre tap open (tap_ohm high) or grounded through a bond wire (tap_ohm low)
.param tap_henry=1n tap_ohm=1e-3 wire_henry=1e-15
ebp bp tap 0 0 0
ebn bn tap 0 0 0
ltap tap tapw {tap_henry}
rtap tapw 0 {tap_ohm}
rsp bp sp 50
rsn bn sn 50
csp sp inp 1n
csn sn inn 1n

* mixer stand-in behind a bond wire a side
lop outp outpw {wire_henry}
lon outn outnw {wire_henry}
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outpw outnw 0 mixer_load
xltload ltp ltn 0 through_load

* equal current steps into both inputs at 1 ns and into both outputs at 8 ns, with 20 ps edges
iinp 0 inp pulse(0 20u 1n 20p 20p 1 2)
iinn 0 inn pulse(0 20u 1n 20p 20p 1 2)
ioutp 0 outp pulse(0 20u 8n 20p 20p 1 2)
ioutn 0 outn pulse(0 20u 8n 20p 20p 1 2)

* trapezoidal steps add no numerical damping to the rings being measured; abstol stays at its
* default, because at 1e-13 the femtoampere currents of the static pins' sources failed to converge
* within the first picoseconds
.options method=trap reltol=1e-5 abstol=1e-12 vntol=1e-8

.control
set wr_singlescale
set wr_vecnames

* tap 0 leaves the centre tap open, taps 2 to 8 ground it through 0.5 to 2 nH;
* wire 0 is the mixer stand-in alone, wires 2 and 4 put 1 and 2 nH in each output
let tap = 0
while tap < 9
  let wire = 0
  while wire < 5
    let tap_nh = 0.25 * tap
    let wire_nh = 0.5 * wire
    let tap_open = 0
    if tap = 0
      let tap_open = 1
      alterparam tap_ohm = 1e12
      alterparam tap_henry = 1n
    else
      alterparam tap_ohm = 1e-3
      let henry = tap_nh * 1e-9
      alterparam tap_henry = $&henry
    end
    if wire = 0
      alterparam wire_henry = 1e-15
    else
      let henry = wire_nh * 1e-9
      alterparam wire_henry = $&henry
    end
    reset
    tran 10p 15n 0 10p
    linearize v(inp) v(inn) v(outp) v(outn)
    let cm_in = (v(inp) + v(inn)) / 2
    let cm_out = (v(outp) + v(outn)) / 2
    let open = cm_in * 0 + tap_open
    let tap_h = cm_in * 0 + tap_nh
    let wire_h = cm_in * 0 + wire_nh
    wrdata kick_{$&tap}_{$&wire}.txt cm_in cm_out open tap_h wire_h
    let wire = wire + 2
  end
  if tap = 0
    let tap = 2
  else
    let tap = tap + 1
  end
end
.endc
.end
