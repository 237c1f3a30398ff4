Phase detector window and centre by bisection, and the largest fine step
.include ../spice/dsk_pd.sp
.include ../spice/dsk_fine.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=1.6667n
.param first=0.5n

* Steps are held by trtol=1 under a 10 ps ceiling. The window edges then agree within 0.15 ps with a run
* at a 2.5 ps ceiling, for 40% of its CPU time, while a plain 10 ps ceiling moves them by up to 0.8 ps.
.option trtol=1

* SUPPLY
vsupply vdd 0 {vdd}

* REF AND FB SOURCES
* The control block moves the fb delay between cycles while both clocks are low.
vref pulse_ref 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
vfb pulse_fb 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
xdriver_ref ckin pulse_ref vdd 0 sg13g2_buf_8
xdriver_fb leaf pulse_fb vdd 0 sg13g2_buf_8

* BUFFERS WITH THEIR LOADS
* The divider is present through its input inverter, the only part that loads ref.
xrefbuf ckin ref vdd 0 dsk_refbuf
xfbbuf leaf fb vdd 0 dsk_refbuf
xdivider ref divider_clock vdd 0 dsk_clock_inv
xstop1 ref vdd 0 dsk_clock_tdcpin
xstop2 ref vdd 0 dsk_clock_tdcpin
xstart1 fb vdd 0 dsk_clock_tdcpin
xstart2 fb vdd 0 dsk_clock_tdcpin
xdummy fb dummy vdd 0 dsk_clock_inv

* DETECTOR
* The retime flops are left out. They only load early and late, which no figure here depends on.
xpd ref fb early late vdd 0 dsk_pd

* FINE SECTION
* Thermometer code from 0 to 16, one bit more in every cycle while ckd is high, tag low.
vckd pulse_ckd 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
xdriver_ckd ckd pulse_ckd vdd 0 sg13g2_buf_2
xfine ckd 0 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fout vdd 0 dsk_fine
xoutbuf fout ckout vdd 0 dsk_outbuf
cwckd ckd 0 4f
cwfout fout 0 2f
vfine0 fine0 0 pwl(0 0 {first+0.25*period} 0 {first+0.25*period+50p} {vdd})
vfine1 fine1 0 pwl(0 0 {first+1.25*period} 0 {first+1.25*period+50p} {vdd})
vfine2 fine2 0 pwl(0 0 {first+2.25*period} 0 {first+2.25*period+50p} {vdd})
vfine3 fine3 0 pwl(0 0 {first+3.25*period} 0 {first+3.25*period+50p} {vdd})
vfine4 fine4 0 pwl(0 0 {first+4.25*period} 0 {first+4.25*period+50p} {vdd})
vfine5 fine5 0 pwl(0 0 {first+5.25*period} 0 {first+5.25*period+50p} {vdd})
vfine6 fine6 0 pwl(0 0 {first+6.25*period} 0 {first+6.25*period+50p} {vdd})
vfine7 fine7 0 pwl(0 0 {first+7.25*period} 0 {first+7.25*period+50p} {vdd})
vfine8 fine8 0 pwl(0 0 {first+8.25*period} 0 {first+8.25*period+50p} {vdd})
vfine9 fine9 0 pwl(0 0 {first+9.25*period} 0 {first+9.25*period+50p} {vdd})
vfine10 fine10 0 pwl(0 0 {first+10.25*period} 0 {first+10.25*period+50p} {vdd})
vfine11 fine11 0 pwl(0 0 {first+11.25*period} 0 {first+11.25*period+50p} {vdd})
vfine12 fine12 0 pwl(0 0 {first+12.25*period} 0 {first+12.25*period+50p} {vdd})
vfine13 fine13 0 pwl(0 0 {first+13.25*period} 0 {first+13.25*period+50p} {vdd})
vfine14 fine14 0 pwl(0 0 {first+14.25*period} 0 {first+14.25*period+50p} {vdd})
vfine15 fine15 0 pwl(0 0 {first+15.25*period} 0 {first+15.25*period+50p} {vdd})

.control
let supply = @vsupply[dc]
let wave = @vfb[pulse]
let period = wave[6]
let refwave = @vref[pulse]
let first = refwave[2]
let span = 36p
let trials = 17

* BISECTION
* Each cycle tries one fb offset, halving the bracket of the early edge in even cycles and of the late
* edge in odd ones. Both outputs narrow both brackets where they can.
let early_set = -span
let early_clear = span
let late_clear = -span
let late_set = span
let overlap = 0
let cycle = 0
let offset = 0

let wave[2] = first + offset
alter @vfb[pulse] = wave
let when = first + 0.85*period
let tstop = first + (trials - 0.5)*period
stop when time > $&when
tran 5p $&tstop 0 10p

while cycle < trials
  let n = length(time)
  let early_level = v(early)[n-1]
  let late_level = v(late)[n-1]
  let product = early_level*late_level
  if product > overlap
    let overlap = product
  end
  if early_level > supply/2
    if offset > early_set
      let early_set = offset
    end
  else
    if offset < early_clear
      let early_clear = offset
    end
  end
  if late_level > supply/2
    if offset < late_set
      let late_set = offset
    end
  else
    if offset > late_clear
      let late_clear = offset
    end
  end

  let cycle = cycle + 1
  if cycle < trials
    if cycle - 2*floor(cycle/2) = 0
      let offset = (early_set + early_clear)/2
    else
      let offset = (late_clear + late_set)/2
    end
    let wave[2] = first + offset
    alter @vfb[pulse] = wave
    delete all
    let when = first + (cycle + 0.85)*period
    stop when time > $&when
    resume
  end
end
delete all
resume

* WINDOW AND CENTRE
* Offsets are taken at the buffer inputs (ckin and leaf), so that the two drivers of this bench, which
* are not part of the IP, add nothing to the centre under mismatch.
let half = supply/2
meas tran ckin_first when v(ckin)=$&half rise=1
meas tran leaf_first when v(leaf)=$&half rise=1
let driver_skew = leaf_first - ckin_first
let early_edge = (early_set + early_clear)/2 + driver_skew
let late_edge = (late_clear + late_set)/2 + driver_skew
let window_ps = (late_edge - early_edge)*1e12
let center_offset_ps = abs(late_edge + early_edge)/2*1e12
let early_edge_ps = early_edge*1e12
let late_edge_ps = late_edge*1e12
let found = 1
if early_set = -span
  let found = 0
end
if early_clear = span
  let found = 0
end
if late_set = span
  let found = 0
end
if late_clear = -span
  let found = 0
end
echo "edges_found = $&found"
let resolution_ps = (early_clear - early_set + late_set - late_clear)/2*1e12
if found = 1
  echo "window_ps = $&window_ps"
  echo "center_offset_ps = $&center_offset_ps"
end
echo "early_edge_ps = $&early_edge_ps"
echo "late_edge_ps = $&late_edge_ps"
echo "resolution_ps = $&resolution_ps"
let both_high = overlap/(supply*supply)
echo "both_high = $&both_high"

* FINE STEPS
* One measure name for each code, so that a failed measure can't leave an old value behind.
let fine_delay = vector(17)
let code = 0
while code < 17
  let edge = code + 1
  meas tran fine_rise$&code trig v(ckd) val=$&half rise=$&edge targ v(fout) val=$&half rise=$&edge
  let fine_delay[code] = fine_rise$&code
  let code = code + 1
end
let fine_step_max = 0
let code = 0
while code < 16
  let step = abs(fine_delay[code + 1] - fine_delay[code])
  if step > fine_step_max
    let fine_step_max = step
  end
  let code = code + 1
end
let fine_step_max_ps = fine_step_max*1e12
let fine_span_ps = (fine_delay[16] - fine_delay[0])*1e12
echo "fine_step_max_ps = $&fine_step_max_ps"
echo "fine_span_ps = $&fine_span_ps"
if found = 1
  let window_steps = window_ps/fine_step_max_ps
  echo "window_steps = $&window_steps"
end
rusage all
.endc

.end
