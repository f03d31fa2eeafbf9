# Agaris

Agaris is a 1.0 GHz clock PLL with a built-in duty-cycle and frequency monitor, for the base die of a wide stacked-memory interface. It is designed on SKY130 at 1.8 V ± 5 %, from -40 to 125 °C, and every block is a hand-written transistor netlist on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.

A 62.5 MHz reference is multiplied by N = 12, 14 or 16 to 750, 875 or 1000 MHz. The loop is a type-II charge-pump PLL whose proportional and integral paths stay apart until they meet at the two gates of one differential control pair inside the ring oscillator. A proportional pump drives vp through a res_high_po resistor to a replica mid-level with a small ripple capacitor, and an integral pump drives vi, holding its charge on a MIM capacitor. The ring's frequency follows vi - vp, so the two paths add inside the oscillator and the proportional path's ripple never reaches the integrating capacitor.

```
             ref 62.5 MHz
                 |
                 v          up/dn      +---------+  vp   +----------------+
   fb ------> [ pfd ] ---------+----> | cp_prop |--+--->|                |
    ^             ^ hold       |      +---------+  |    |  vco           |  ck  +--------+
    |             |            |        R to vmid, Cr   |  3-stage CML   |----->| outbuf |--> clk_p/clk_n
    |             |            |      +---------+  vi   |  ring, 4-bit   |      +--------+      |
    |             |            +----> | cp_int  |--+--->|  band, control |                      v
    |             |                   +---------+  Ci   |  pair vi - vp  |              [ duty_monitor ]
    |             |                                     +----------------+                 hi | lo
    |       band, trim, div_sel, preset                         | dv
    |                                                           v
    |                                                        [ div2 ] CML /2
    |                                                           |
    |                                                      [ cml2cmos ]
    |                                                           |
    +--------------------------------------------------- [ tspc_div ] /6 /7 /8
```

## Results

RESULTS_TABLE

## Using the design

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, Python 3.11 and the `signoff` command, which is the project's sign-off tool. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

Two commands do all the set-up on a fresh machine and install the Python packages on first use:

| Command | What it does |
|---|---|
| `make loop` | Measures the ring at the corner, picks the preset band, vi and trim, and runs the whole transistor loop from a 2 ns phase error until it has settled (`CORNER=tt` by default, also `ss` and `ff`) |
| `make test` | Runs the unit tests, which is what CI runs before the sign-off |

Other targets are `make bands` (the band table at every corner), `make behavioural` (the ideal loop that set the loop numbers) and `make signoff` (the whole sign-off run). The targets `make model`, `make layout`, `make bist` and `make datasheet` belong to parts that are not built yet, and they stand on the pending list.

A bench deck can be run alone at any corner with `python3 -m agaris.spice benches/DECK.sp --corner ss`. It adds the corner's models and every block. The corners are tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C), plus the range crossings ss_cold, ff_hot, tt_rhigh and tt_rlow.

## Blocks

BLOCK_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the top pll.sp with its wire-load table |
| benches/ | Plain ngspice decks, one or more a block, and the behavioural loop in benches/behavioural/ |
| agaris/ | Measurement code, the corner headers, the ring sweep and the sign-off benches in agaris/bench/ |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Unit tests, their own inputs in tests/cases/ and the deliberate test bugs in tests/faults/ |
| doc/ | The design review, the failure log and the control logic's description |
