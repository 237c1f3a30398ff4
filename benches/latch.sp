Fine latch code changes across the ckd rise, a tracking step and both hand-offs at 600 MHz
.include ../spice/dsk_fine.sp
.include ../spice/dsk_handoff.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=1.6667n
.param tline=0.4n

* RUN SETTINGS
* The control section sets case, mode, tclose and shift for every run. Case 0 steps fine and next
* together from code 8 to 9 and back one cycle later. Case 1 alternates an up hand-off (coarse 0 to 1,
* code 11 to 11 - K_up) and a down hand-off (coarse 1 to 0, code 0 to K_down) three cycles apart, with
* next and the tag first and fine two cycles later. Mode 1 holds the old codes and mode 2 the new ones.
* Each change comes spacing later against its ckd rise than the one before in the same direction.
.param case=0 mode=0 tclose=8n shift=0
.param k_up=11 k_down=11
.param first=0 spacing=10p
.param tcode={tclose+first}
.param cycle={case == 0 ? 2*period+spacing : 6*period+spacing}
.param nextheld={case == 0 ? period+spacing/2-50p : 3*period+shift+spacing/2-50p}
.param fineheld={case == 0 ? nextheld : 3*period-shift+spacing/2-50p}
.param tfine={case == 0 ? tcode : tcode+2*period+shift}

* CODE LEVELS
* Bits 0 to 7 and 9 to 10 move only in a hand-off, bit 8 in both cases, bits 11 to 15 never.
.param oldlow={vdd} newlow={case == 0 ? vdd : 0}
.param oldmid={case == 0 ? 0 : vdd} newmid={case == 0 ? vdd : 0}
.param oldhigh={case == 0 ? 0 : vdd} newhigh=0
.param lowfirst={mode == 2 ? newlow : oldlow} lowsecond={mode == 1 ? oldlow : newlow}
.param midfirst={mode == 2 ? newmid : oldmid} midsecond={mode == 1 ? oldmid : newmid}
.param highfirst={mode == 2 ? newhigh : oldhigh} highsecond={mode == 1 ? oldhigh : newhigh}

* SUPPLY
vsupply supply 0 {vdd}

* LINE END
* The last two stages of the line, run from a copy of the input clock. A hand-off moves the select
* between them, so the first tagged edge at ckd comes with the real coarse step.
vline linepulse 0 pulse(0 {vdd} {tline} 50p 50p {period/2-50p} {period})
xlinedriver lineclock linepulse supply 0 sg13g2_buf_8
xlinein lineclock cki ckib supply 0 dsk_inbuf
cwcki cki 0 64f
cwckib ckib 0 64f
xstage1 cki ckib sel1 0 chain1 supply 0 dsk_stage
xtap1 chain1 supply 0 dsk_path_tap
cwchain1 chain1 0 1f
xstage0 cki ckib sel0 chain1 ckd supply 0 dsk_stage
xtap0 ckd supply 0 dsk_path_tap
cwstage ckd 0 1f

* COARSE SELECT
* Both selects change while cki is low, so the stages take them at the next cki rise.
.param selfirst={case == 0 ? vdd : (mode == 2 ? vdd : 0)}
.param selsecond={case == 0 ? vdd : (mode == 1 ? 0 : vdd)}
vselect1 drive_sel1 0 pulse({selfirst} {selsecond} {tline+3.5*period} 50p 50p {3*period-50p} {6*period})
vselect0 drive_sel0 0 pulse({vdd-selfirst} {vdd-selsecond} {tline+3.5*period} 50p 50p {3*period-50p} {6*period})
xdrive_sel1 sel1 drive_sel1 supply 0 sg13g2_buf_1
xdrive_sel0 sel0 drive_sel0 supply 0 sg13g2_buf_1

* TAG READ PATH
* The read side of the tag FIFO with one pointer flop and two taps, whose slots hold 0 and 1. The flop
* takes its data at the ckd rise before each tagged edge, so the tag moves as the FIFO moves it.
.param tagon={case == 1 && mode == 0 ? vdd : 0}
vtagreset tagreset 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
vtagdata drive_tagdata 0 pulse(0 {tagon} {tclose-period/2} 50p 50p {2*period-50p} {3*period})
xdrive_tagdata tagdata drive_tagdata supply 0 sg13g2_buf_1
xreadclock ckd rdb rd supply 0 dsk_tag_clock
xpointer tagdata rd rdb tagreset pointer pointerb supply 0 dsk_tag_flop
xtaplow pointer 0 supply rbus supply 0 dsk_tag_tap
xtaphigh pointerb 0 0 rbus supply 0 dsk_tag_tap
xtagout rbus tag supply 0 dsk_tag_inv

* FINE SECTION AND OUTPUT BUFFER
xfine ckd tag fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 0 0 0 0 0
+ next0 next1 next2 next3 next4 next5 next6 next7 next8 next9 next10 0 0 0 0 0
+ fout supply 0 dsk_fine
xout fout ckout supply 0 dsk_outbuf
* wire estimates of dsk_path
cwckd ckd 0 4f
cwtag tag 0 4f
cwfout fout 0 2f

* TREE INPUTS
xload1p out1 ckout supply supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload1n out1 ckout 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cload1 out1 0 10f
xload2p out2 ckout supply supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload2n out2 ckout 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cload2 out2 0 10f

* CODES
* Each moving bit has a kit buffer of its own, as from the logic's flops. Bits that always move
* together share a source.
vfinelow drive_finelow 0 pulse({lowfirst} {lowsecond} {tfine} 50p 50p {fineheld} {cycle})
vfinemid drive_finemid 0 pulse({midfirst} {midsecond} {tfine} 50p 50p {fineheld} {cycle})
vfinehigh drive_finehigh 0 pulse({highfirst} {highsecond} {tfine} 50p 50p {fineheld} {cycle})
xdrive_fine0 fine0 drive_finelow supply 0 sg13g2_buf_1
xdrive_fine1 fine1 drive_finelow supply 0 sg13g2_buf_1
xdrive_fine2 fine2 drive_finelow supply 0 sg13g2_buf_1
xdrive_fine3 fine3 drive_finelow supply 0 sg13g2_buf_1
xdrive_fine4 fine4 drive_finelow supply 0 sg13g2_buf_1
xdrive_fine5 fine5 drive_finelow supply 0 sg13g2_buf_1
xdrive_fine6 fine6 drive_finelow supply 0 sg13g2_buf_1
xdrive_fine7 fine7 drive_finelow supply 0 sg13g2_buf_1
xdrive_fine8 fine8 drive_finemid supply 0 sg13g2_buf_1
xdrive_fine9 fine9 drive_finehigh supply 0 sg13g2_buf_1
xdrive_fine10 fine10 drive_finehigh supply 0 sg13g2_buf_1
vnextlow drive_nextlow 0 pulse({lowfirst} {lowsecond} {tcode} 50p 50p {nextheld} {cycle})
vnextmid drive_nextmid 0 pulse({midfirst} {midsecond} {tcode} 50p 50p {nextheld} {cycle})
vnexthigh drive_nexthigh 0 pulse({highfirst} {highsecond} {tcode} 50p 50p {nextheld} {cycle})
xdrive_next0 next0 drive_nextlow supply 0 sg13g2_buf_1
xdrive_next1 next1 drive_nextlow supply 0 sg13g2_buf_1
xdrive_next2 next2 drive_nextlow supply 0 sg13g2_buf_1
xdrive_next3 next3 drive_nextlow supply 0 sg13g2_buf_1
xdrive_next4 next4 drive_nextlow supply 0 sg13g2_buf_1
xdrive_next5 next5 drive_nextlow supply 0 sg13g2_buf_1
xdrive_next6 next6 drive_nextlow supply 0 sg13g2_buf_1
xdrive_next7 next7 drive_nextlow supply 0 sg13g2_buf_1
xdrive_next8 next8 drive_nextmid supply 0 sg13g2_buf_1
xdrive_next9 next9 drive_nexthigh supply 0 sg13g2_buf_1
xdrive_next10 next10 drive_nexthigh supply 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = @vsupply[dc]/2
let period = 1.6667e-9
let first = -420e-12
let spacing = 8e-12

* Code times 8 ps apart across the band where the hand-off rise moves with them, and 16 ps apart
* on either side, each stretch in a run of its own. On a grid of 8 ps from first these are the steps
* 0 to 28 (every other one), 30 to 50 and 52 to 84 (every other one). compose reads a list with
* negative numbers as one sum, so the stretches are given in steps.
compose starts values 0 30 52
compose strides values 2 1 2
compose counts values 15 21 17

* REFERENCES
* Each case first runs with its old and with its new codes held, for the settled delays and the ckd
* rise of cycle 3, which the sweep counts its offsets from.
let case = 0
while case < 2
  let mode = 1
  while mode < 3
    alterparam case = $&case
    alterparam mode = $&mode
    alterparam tclose = 30n
    alterparam first = $&first
    alterparam spacing = $&spacing
    reset
    tran 5p 11.5n 0 20p uic
    meas tran closing when v(ckd)=$&half rise=1 td=5.4n
    if case = 0
      if mode = 1
        wrdata latch_track_old.txt v(ckd) v(fout)
      else
        wrdata latch_track_new.txt v(ckd) v(fout)
      end
    else
      if mode = 1
        wrdata latch_handoff_old.txt v(ckd) v(fout)
      else
        wrdata latch_handoff_new.txt v(ckd) v(fout)
      end
    end
    if mode = 1
      set closetime = "$&closing"
    else
      let shift = closing - $closetime
      set shifttime = "$&shift"
    end
    setplot const
    destroy all
    let mode = mode + 1
  end

  * SWEEP
  let segment = 0
  while segment < 3
    let start = first + starts[segment]*8e-12
    let stride = strides[segment]*8e-12
    let points = counts[segment]
    alterparam case = $&case
    alterparam mode = 0
    alterparam tclose = $closetime
    alterparam shift = $shifttime
    alterparam first = $&start
    alterparam spacing = $&stride
    reset
    if case = 0
      let tstop = 0.4e-9 + (3 + 2*points + 2.6)*period
      tran 5p $&tstop 0 20p uic
      set sweepfile = latch_track_sweep{$&segment}.txt
      wrdata $sweepfile v(ckd) v(fout) v(tag) v(fine8) v(xfine.sb8)
    else
      let tstop = 0.4e-9 + (3 + 6*points + 2.6)*period
      tran 5p $&tstop 0 20p uic
      set sweepfile = latch_handoff_sweep{$&segment}.txt
      wrdata $sweepfile v(ckd) v(fout) v(tag) v(next0) v(fine0)
    end
    setplot const
    destroy all
    let segment = segment + 1
  end
  let case = case + 1
end
rusage all
.endc

.end
