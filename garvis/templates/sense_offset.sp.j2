* garvis sense offset: input offset of a StrongARM latch by bisection on the input differential
{{ header }}
.param vcm={vdd-{{ common_mode_drop_mv / 1000 }}}

* SUPPLY, CLOCK AND INPUTS
vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} {{ clock_ps }}p {{ edge_ps }}p {{ edge_ps }}p 10n 20n)
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}

* INPUT PAIR AND TAIL
xinp p inp tail 0 sky130_fd_pr__nfet_01v8 w={{ pair.w }} l={{ pair.l }} mult={{ pair.mult }}
xinn n inn tail 0 sky130_fd_pr__nfet_01v8 w={{ pair.w }} l={{ pair.l }} mult={{ pair.mult }}
xtail tail clk 0 0 sky130_fd_pr__nfet_01v8 w={{ tail.w }} l={{ tail.l }} mult={{ tail.mult }}

* CROSS-COUPLED PAIRS
xlatchn outn outp p 0 sky130_fd_pr__nfet_01v8 w={{ latch_n.w }} l={{ latch_n.l }} mult={{ latch_n.mult }}
xlatchp outp outn n 0 sky130_fd_pr__nfet_01v8 w={{ latch_n.w }} l={{ latch_n.l }} mult={{ latch_n.mult }}
xloadn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w={{ latch_p.w }} l={{ latch_p.l }} mult={{ latch_p.mult }}
xloadp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w={{ latch_p.w }} l={{ latch_p.l }} mult={{ latch_p.mult }}

* RESET
xresetn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w={{ reset.w }} l={{ reset.l }} mult={{ reset.mult }}
xresetp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w={{ reset.w }} l={{ reset.l }} mult={{ reset.mult }}
xresetx p clk vdd vdd sky130_fd_pr__pfet_01v8 w={{ reset.w }} l={{ reset.l }} mult={{ reset.mult }}
xresety n clk vdd vdd sky130_fd_pr__pfet_01v8 w={{ reset.w }} l={{ reset.l }} mult={{ reset.mult }}
cloadn outn 0 {{ load_ff }}f
cloadp outp 0 {{ load_ff }}f

.control
let common = @vinp[dc]
let high_mv = {{ top_mv }}
let low_mv = {{ bottom_mv }}

* Each step's record is 'differential_mV decision outp outn end_ps', the bracket ends first. decision is 1
* where OUTP ends above OUTN, so that the latch reads INP as the higher input. A transient that ngspice
* aborts still leaves its first points and no error line, so its last time is written to be checked.
let step = -2
while step < {{ steps }}
  if step = -2
    let try_mv = high_mv
  else
    if step = -1
      let try_mv = low_mv
    else
      let try_mv = (high_mv + low_mv) / 2
    end
  end
  let positive = common + try_mv / 2000
  let negative = common - try_mv / 2000
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  tran {{ print_ps }}p {{ clock_ps + decide_ps }}p 0 {{ max_step_ps }}p
  let last = length(time) - 1
  let outp_end = v(outp)[last]
  let outn_end = v(outn)[last]
  set outp_text = "$&outp_end"
  set outn_text = "$&outn_end"
  let end_ps = 1e12 * time[last]
  set end_text = "$&end_ps"
  setplot const
  destroy all
  let decision = $outp_text gt $outn_text
  echo "$&try_mv $&decision $outp_text $outn_text $end_text" >> {{ records }}
  if step ge 0
    if decision
      let high_mv = try_mv
    else
      let low_mv = try_mv
    end
  end
  let step = step + 1
end
.endc
.end
