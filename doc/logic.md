# Logic

The logic is in `rtl/` (top `hilpll_logic`). It runs from `clk_logic` (REF_CLK divided by two, 62.5 MHz) on
sky130_fd_sc_hd cells.

## Ports

| Port | Direction | Function |
|---|---|---|
| `ref_clk` | in | REF_CLK, the clock of the registers and the standby controller through a clock gate |
| `clk_logic` | in | REF_CLK divided by two, 62.5 MHz, the clock of the sequencer through a clock gate; runs in standby |
| `rst_n` | in | Asynchronous reset, synchronous release |
| `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_wr` | in | Register write |
| `reg_rdata[7:0]` | out | Register read |
| `standby` | in | Asynchronous standby request from the converter |
| `vctrl_low`, `vctrl_high` | in | Asynchronous, from `vctrl_mon` |
| `fb_count` | in | Divider output after one more divide by 2, 62.5 MHz in lock |
| `locked`, `lock_lost`, `cal_fail` | out | Status |
| `band[4:0]`, `trim[3:0]` | out | Codes, held through standby |
| `vco_en`, `div_en`, `div_rst_n`, `cp_en`, `vctrl_preset`, `bias_lp` | out | Analog enables |

## Registers

| Address | Name | Fields |
|---|---|---|
| 0 | CTRL | enable, standby, auto_recal, manual_band |
| 1 | BAND | band code (read: in use, write: manual) |
| 2 | TRIM | NMOS gate bias trim, reset 8 |
| 3 | STATUS | locked, lock_lost (sticky, write 1 to clear), cal_done, cal_fail, fail reason |
| 4, 5 | COUNT | last count, 12 bits |

Writes are sampled on the rising edge of `ref_clk`, and writes in the first two `ref_clk` cycles
after reset release are lost. CTRL holds enable (bit 0, reset 1), standby (bit 1), auto_recal
(bit 2) and manual_band (bit 3). STATUS holds locked (bit 0, low in standby), lock_lost (bit 1),
cal_done (bit 2), cal_fail (bit 3) and the fail reason (bits 5:4, 1 for no band, 2 for no lock).
COUNT_LOW and COUNT_HIGH hold count bits 7:0 and 11:8.

The register file shares its gated clock with the standby controller. The gate opens for every
register write, also in standby, so a write of CTRL.standby = 0 wakes the PLL while the other
clocks are stopped. A register written in standby takes the new value at once.

## REF_CLK

The specification gives REF_CLK's frequency, 125 MHz, and nothing of its source, level or edges.
The design takes it as a rail-to-rail CMOS clock with edges of about 50 ps, which is how every
bench drives it, through a kit resistor. Its source can be a CMOS clock buffer on the IP's own
1.8 V supply, whose swing follows that supply, or a crystal oscillator's buffer on a supply of its
own, whose swing stays put when the IP's supply moves. The release retimer's input switches at a
fraction of the IP's supply, so with a held swing it reads the edge later as the supply rises, and
the reference path's supply push differs between the two sources. The model bench therefore runs
the reference path both ways and takes the case with the larger push at the PFD into the supply
jitter.

| Corner | Push at the PFD, swing follows the supply (ps/mV) | Push at the PFD, swing held (ps/mV) |
|---|---|---|
| tt | +0.0665 | +0.0321 |
| ss_hot | +0.0303 | -0.0201 |
| ff_cold | +0.0539 | +0.0307 |

The push at the PFD is the feedback edge's move less the reference path's, on transistors for a
20 mV step (run RM7 in the design notes). A swing that follows the supply is the worse case at
every corner, and it is over the architecture's budget of 0.03 ps/mV at tt and ff_cold.

## Sequencer

After reset the sequencer waits for bias and LDO, turns the VCO on at band 16 with VCTRL preset to
VCM, searches the band, arms the pump, acquires and declares lock. The band search is a 5-step
successive approximation with a 256-cycle window at every step. The VCO's frequency falls as the
code rises and as VCTRL rises. A window that counts 256 or more keeps the trial bit, because the VCO
is then fast and needs the higher code, and a count of exactly 256 keeps it too. `cal_done` is
cleared when a search starts and set when it ends. A target beyond band 0 or band 31 sets
`cal_fail` with reason "no band".

In acquire, if `vctrl_low` or `vctrl_high` holds for 2 us, the band steps by one toward the target
and acquire restarts, twice at most, and then `cal_fail` is set with reason "no lock". VCTRL held
high means the VCO is fast even at the top of its range, so the code goes up by one, and VCTRL
held low takes it down by one. A step that would leave the range (band 31 with `vctrl_high`, band 0
with `vctrl_low`) sets `cal_fail` with reason "no band" instead. Lock is declared after two
256-cycle windows within one count with VCTRL inside the window.

The pump is armed (state ARM) every time acquire is entered with the pump off: after the search or
the end-band check, at a manual-band start and after each band step in acquire. The pump's enable
pushes its dump node about 0.4 V away from VCTRL for more than 40 ns, and a PFD pulse in that time
would carry the charge of the source drains onto VCTRL. In ARM, `cp_en` is high while `div_rst_n`
holds the PFD and the dividers in reset, so both pump outputs are off and the preset keeps holding
VCTRL. The dividers and the PFD are released 8 cycles (128 ns) later, and the first acquire window
starts after the usual 8 settle cycles. When the dividers were running, `div_rst_n` falls one cycle
before `cp_en` rises, because the analog top asserts the PFD reset only on a falling REF edge. A
loss of lock without `auto_recal` returns to acquire with the pump still on and is not armed again.

## Standby and wake

Standby tri-states the pump, holds the PFD and the dividers in reset, turns off the VCO, dividers,
buffers and `vctrl_mon`, and puts bias and LDO into their low-power modes. The codes are held.
`div_en` also stops the release retimer's replica path, so the PFD's reference input stays low.
`div_en` rises with `vco_en` at least 200 ns before any divider release, at a cold start and at a
wake.

Both clocks keep running into the logic in standby (`clk_logic` comes from a TSPC stage on REF_CLK
that is never reset), so the logic gates them itself. Each clock gate is an instance of the kit's
`sky130_fd_sc_hd__dlclkp_1` when `SYNTHESIS` is defined, which `read_slang` does by default, so the
flow times its enable as a clock gate check. Synthesis must therefore read the kit's Liberty as
black boxes (`read_liberty -lib`) before the RTL, as the stock flow does. Icarus and Verilator see a
latch open while the clock is low followed by an AND gate, which is the cell's function.

| Clock | Runs in standby | Stopped in standby |
|---|---|---|
| `ref_clk` | standby pin synchroniser (2 flops), register clock gate | register file and standby controller (36 flops) |
| `clk_logic` | clock gate enable synchroniser (2 flops), logic clock gate | sequencer, count window and their synchronisers (128 flops) |
| `fb_count` | nothing | counter (28 flops), because the dividers are held in reset |

The standby controller closes the register clock gate when it enters ASLEEP. The gate opens again
for a register write and as soon as the standby request falls, so that the controller sees the wake.
The logic clock gate follows the controller through a two-flop synchroniser on the free-running
`clk_logic`, so it closes two or three `clk_logic` cycles after the register gate and opens two or three
`clk_logic` cycles into the wake, well before the sequencer is released. That synchroniser is reset to open by
`rst_n` directly, so a reset in standby restarts both clocks and the reset synchronisers release as
usual.

On wake the VCO is turned on and the bias and LDO return to full power. The loop resumes only when
`cal_done` or `manual_band` is set; otherwise the band search starts again, so that a standby taken
during a search never leaves the loop on a trial code. A standby taken in ARM resumes like one taken
in acquire. The standby controller holds the waking state for 53 REF cycles. It turns the pump on
16 REF cycles (128 ns) before it releases the dividers, while `div_rst_n` still holds the PFD in
reset. The analog top then releases the PFD on a falling REF edge and the dividers on the next rising
edge. REF reaches the PFD through `ref_match`, a path whose delay matches the feedback chain's from
the release to its first edge, so that first edge lands within 0.42 ns of REF at the three corners
and the four crossings over every prescaler phase (retime block bench, run RM6 in the design
notes), where it trailed REF by 0.80 to 1.62 ns before. For the first 3 us after the release the
VCTRL window and count checks are ignored. After that, loss of lock needs the window flag to hold
for 2 us.

| Wake step, from the REF edge that raises `vco_en` | Time | Set by |
|---|---|---|
| `vco_en`, `div_en` high, `bias_lp` low | 0 | ASLEEP to WAKING |
| `cp_en` high, PFD and dividers still in reset | 304 ns (38 cycles) | `WAKE_CYCLES` − `PUMP_CYCLES` + 1 |
| `div_rst_n` high | 432 ns (54 cycles) | `WAKE_CYCLES` + 1 |

The pump must not come on before the tank has started and runs within 0.1 % of its locked
frequency, so that the loop starts 128 ns later on a settled tank. The slowest wake measured is at
ss_hot and 105 C after 1 us of standby. With the LDO cut off in standby the tank started 197 ns
after `vco_en` and came within 0.1 % at about 260 ns (a 400 ns wake bench run), and at 304 ns it ran
0.032 % fast (model bench run `w_m_ss_hot` on cbf17cd). With the rail held through standby it
starts at 210 ns and runs 0.031 % fast at 304 ns (run S16 of the design notes, model bench at
ss_hot on a723dc0), and trim code 0 starts at 357 ns, after the pump's enable. The model bench
prints the frequency error at the pump's enable at every corner, so a change of the VCO, LDO or bias that slows the wake shows
there. The logic bench case `standby_by_register` checks both times in the table.

`locked` is cleared when the sequencer is frozen at standby entry, about 50 ns after the request and
before the VCO is turned off. This is not a loss of lock, so `lock_lost` stays low and no search
starts, even with `auto_recal` set. The sequencer stays in LOCKED, and after the wake's blanking
`locked` is set again at the end of the first good window (within one count of the target with
VCTRL inside the window), about 7.3 us after the dividers' release. A window off by two or more
counts, or the window flag held for 2 us, is a loss of lock as usual. A standby taken in any other
state leaves `locked` low, as it was.

The sequencer takes both the freeze and the wake from one two-flop synchroniser on the standby
controller's hold. The wake is the first cycle with the synchronised hold low, so the sequencer
and the count window leave the freeze in the cycle of the wake, however the synchroniser resolves. A
count window that is open or draining at standby entry gives no result, because its count includes
the stopping oscillator, and the wake's abort ends it. A window that ends in the blanking is
ignored in acquire and in lock. A standby taken in acquire therefore needs the blanking and two
good windows before `locked` rises, as at a cold start.

The wake's analog side is measured by the wake bench in the model bench's relock run at 105 C.
It puts bias_gen, the LDO, vco_trim, the loaded VCO, the charge pump, the PFD (held in reset) and
the loop filter to standby for 1 us and 1 ms and wakes them with these times. The same run also
runs the retime block bench at its corner over its eight phases of the reference, and the relock starts the
dividers' first edge off the reference by the bench's late bound and, in a second run of the
logic, by its early bound, and takes the later relock.

## Verification

You can run the reset test and the cocotb cases with `python3 -m hilpll.bench.logic` (or
`make logic`), which prints `unknown_outputs` and `failures`. The cases close the logic around a
plant in `tests/logic/plant.py` (a tuning table per corner, divide by 64, VCTRL settling or railing,
the vctrl_mon flags), and each prints one pass or fail line. The plant's loop is first order with a
1 us time constant, so the lock times it gives are the sequence's, not the loop's cold start. The
harness runs `clk_logic` all the time, as the analog part does.

The plant reads `tests/cases/logic_tuning_<corner>.csv`, which `tests/logic/make_tables.py` writes
from the VCO bench's grown-swing `tuning.csv` at that corner; each file names the run that made it.
The plant stops with a message on a table that is missing, garbled, short of a band or of two VCTRL
points, or whose frequency does not fall with VCTRL and with the code. To refresh the tables after
new VCO runs, pass each corner's table:

```
python3 tests/logic/make_tables.py tt=PATH/tuning.csv ss_hot=PATH/tuning.csv ff_cold=PATH/tuning.csv
```

Every case also checks each search window: a count of 256 or more must keep the trial bit and a
lower count must clear it. The tie cases set the reference so that band 16 counts exactly 256 and
expect the bit kept and the final band equal to the nearest one.

The bench then synthesises the RTL with Yosys (`read_slang`), maps its flops to the kit and counts
the flops and clock gates that stay clocked in standby. It prints `standby_flops`,
`standby_gates`, the flops and rate on each free-running clock and `standby_logic_uw`, the power
of those cells from the clock-pin internal energy of the kit's typical Liberty at a 0.1 ns clock
edge plus the pin capacitance charged to 1.8 V. Leakage is not in that figure.

Two stages of the analog top take REF in standby. The REF divide-by-2 stage (`xrefdiv`, a
`tspc_div2` with its reset tied high) keeps toggling at 125 MHz to make `clk_logic`. The release
retimer (`xretime`) takes `div_en`, and with it low every stage of the retimer rests at a fixed
level and its outputs stay at their reset levels, so its figure is leakage and the charge that REF
couples into it. The bench runs each one on transistors at tt from a 125 MHz reference with 50 ps
edges through a kit resistor. The divider drives the same `clk_logic` load as the loop and power-up
decks. The retimer has `div_en` and its release request low from the start of the run, and drives
`ref_match` (counted with it), the PFD, the release synchroniser and the feedback dividers of the
analog top with their wires,
held in reset as in standby and placed on a supply of their own. The supply current of each cell is
averaged over eight whole 16 ns cycles after a 48 ns settle. The run fails if the divider's output
or the retimer's reference does not toggle, or if a retimer output leaves its low level.
The bench prints `standby_refdiv_uw`, `standby_retime_uw`, their sum `standby_ref_stages_uw` and
`standby_clocked_uw`, which adds `standby_logic_uw`.

| Figure | tt (uW) |
|---|---|
| `standby_logic_uw` (flops and gates on the free-running clocks) | 24.64 |
| `standby_refdiv_uw` | 14.96 |
| `standby_retime_uw` | 0.03 |
| `standby_ref_stages_uw` | 14.99 |
| `standby_clocked_uw` | 39.63 |

The REF stages' figures are run RM8 of the design notes, on the matched path with its
low-threshold receiver, whose leakage raised `standby_retime_uw` from 0.01 uW.

Note that these exceed the standby budget of the architecture, which allows 20 uW for the logic and
10 uW for the TSPC chain and the REF divider.

Every case also checks each rise of `div_rst_n`, which must come 200 ns or more after `div_en`
rose, because the release retimer runs only while `div_en` is high. Cold start gives
208 ns and a wake 432 ns.

Every case also checks each rise of `cp_en`. `div_rst_n` must have been low for at least one
reference period before it and must rise 128 ns after it, within one `clk_logic` cycle. A wake
taken in ARM is the exception, because the pump then leads the release by more than 128 ns.

| Step (clk_logic, 16 ns) | Cycles | Time |
|---|---|---|
| Bias and LDO wait | 375 | 6.0 us |
| VCO start at band 16 with preset | 13 | 0.21 us |
| Search step: settle, window, drain | 8 + 256 + 8 | 4.35 us |
| Band search, five steps | 1360 | 21.8 us |
| Pump armed, PFD and dividers in reset | 8 | 0.13 us |
| Flag hold before a band step or a loss | 125 | 2.0 us |
| Lock: two good windows | 2 x 264 | 8.4 us |
| Blanking after wake | 188 | 3.0 us |
| Lock flag after wake: blanking, then one window | 188 + 264 | 7.2 us |
| Pump on before the dividers' release at wake | 8 | 0.13 us |

## Cold start around the loop model

The model bench also runs the logic's cold start in Icarus around the edge-by-edge loop model, at
the corner's own temperature and after it has measured the blocks and surveyed the bands there.
It runs once for each of 3.92, 4.00 and 4.08 GHz (the reference at a 32nd of each). The cocotb
harness (`tests/logic/model_harness.py`, with the mapping in `hilpll/bench/coldstart.py`) reads
the logic's outputs at every falling REF edge and drives the model from them.

| Logic output | In the model |
|---|---|
| `div_rst_n` | PFD reset or release at that falling edge, dividers at the next rising edge, where the divider's first edge comes with the reference edge (in the relock, off it by the first-edge error) |
| `cp_en` | pump enable |
| `vctrl_preset` | the filter's three nodes held at the preset VCTRL that the model bench measures |
| `band` | the band's measured frequency at the preset while the preset holds VCTRL, else its measured curve over the window |
| `vco_en`, `div_en`, `bias_lp` | the dividers run only while all three allow it |

`fb_count` toggles at every feedback edge of the model, and `vctrl_low` and `vctrl_high` compare
the model's VCTRL with 0.4 and 1.4 V. The run stops with an error on `cal_fail`, on a lost lock,
on a band that the survey did not measure and when no lock comes within 12500 REF cycles. The
bench prints `cold_start_us`, from the reset release to `locked`, which the row takes, and
`cold_start_phase_us`, from the reset release to the feedback edge after which the phase error
stays within 5 ps of the loop's locked phase error, that is of its static phase error. The model's
locked error comes from its pump currents' DC mismatch alone, a fraction of a picosecond
(`reset_offset_worst_ps` of the model bench), so the bench reads the 5 ps against the reference
edge; the transistor loop rests at its own static phase error instead, within +-40 ps by the
specification. Each figure is the latest of the three targets. Note that the lock flag follows the
sequence alone as long as the first two acquire windows are good (36.864 us at 4.00 GHz).

You can run the harness's own tests with `python3 -m pytest -q tests/logic/test_coldstart.py`.

## Standby entry sweeps

`tests/logic/wake_tb.sv` is a plain Icarus testbench of the logic with a feedback exactly on
frequency, and `python3 -m pytest -q tests/logic/test_wake.py` runs it four times in about 45 s.
Each run enters standby by the pin for 1 us at every `clk_logic` phase of a count window (266
cycles from one window's end to the next in lock) and fails an entry on any of these:

- `locked` still high 200 ns after the request, or rising before the dividers' release
- `locked` rising earlier than the blanking plus one window (7.232 us) after the release in lock,
  or plus two windows (11.456 us) in acquire, or not at all within one more window
- a loss of lock, `lock_lost` or `cal_fail`
- the sequencer leaving LOCKED (or ACQUIRE, in the acquire sweep)

| Run | Standby entered | Hold synchroniser | `locked` after the release |
|---|---|---|---|
| 1 | in lock | as designed | 7.296 us |
| 2 | in lock | output forced one cycle late | 7.312 us |
| 3 | in lock | output forced one cycle early | 7.280 us |
| 4 | in the first acquire window after a loss | as designed | 11.552 us |

Runs 2 and 3 force the synchroniser's output for one cycle, because a metastable first flop can
move it by a cycle against the logic around it. The testbench also checks that the force moved
the end of the freeze by one cycle.
