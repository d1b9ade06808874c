# Logic

The logic is not built yet. This page describes what it must do, so that the analog blocks and their
benches are designed to it. It runs from `clk_logic` (REF_CLK divided by two, 62.5 MHz) on
sky130_fd_sc_hd cells.

## Ports

| Port | Direction | Function |
|---|---|---|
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

Register writes are captured by the standby controller's clock, which is never gated. A write of
CTRL.standby = 0 must therefore wake the PLL while every other clock is stopped.

## Sequencer

After reset the sequencer waits for bias and LDO, turns the VCO on at band 16 with VCTRL preset to
VCM, searches the band, acquires and declares lock. The band search is a 5-step successive
approximation with a 256-cycle window at every step. `cal_done` is cleared when a search starts and
set when it ends. A target beyond band 0 or band 31 sets `cal_fail` with reason "no band". In acquire,
if `vctrl_low` or `vctrl_high` holds for 2 us, the band steps by one toward the target and acquire
restarts, twice at most, and then `cal_fail` is set with reason "no lock". Lock is declared after two
256-cycle windows within one count with VCTRL inside the window.

## Standby and wake

Standby tri-states the pump, holds the PFD and the dividers in reset, turns off the VCO, dividers,
buffers and `vctrl_mon`, gates every clock but the standby controller's, and puts bias and LDO into
their low-power modes. The codes are held.

On wake the VCO is turned on and the bias and LDO return to full power. The loop resumes only when
`cal_done` or `manual_band` is set; otherwise the band search starts again, so that a standby taken
during a search never leaves the loop on a trial code. The PFD reset and the pump are released on the
falling REF edge before the rising edge that releases the dividers, so the PFD's REF flop has half a
reference period of recovery time. For the first 3 us after wake the VCTRL window and count checks
are ignored. After that, loss of lock needs the window flag to hold for 2 us.

The wake budget holds the recovery of bias and LDO from their low-power modes as a separate item,
taken from transistor runs of bias, LDO and VCO through wake at each corner.
