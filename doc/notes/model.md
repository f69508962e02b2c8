# Real-number model

## Design

passive_guard_model (model/passive_guard_model.sv) has the ports of passive_guard, with vref, vdd and vss as real inputs. It holds the production trim RTL (rtl/trim.sv) as it is, so the trim logic, its clock gate and its test multiplexer are the product's own, and replaces the core by equations. The trim's self-checking bench and the code step of every command bench run the trim around this model, so the product has one model of the array.

Every figure is a named real variable, read from a parameter file with one `name value` (or `name index value`) a line. An unknown name, a name without its value and a missing file stop the run. The model bench writes the file from block simulations at the bench's own corner; the code step writes the regulator table and the weak-write thresholds at the trim's conditions (1.62 V, 25 C, fresh cells).

| parameter | unit | block simulation |
|---|---|---|
| vwl_code_v[32] | V | regulator under 20 MHz word-line pulses, every code |
| vwl_fall_v_per_cycle, vwl_rise_v_per_cycle | V | regulator code steps 31 to 0 and 0 to 31 |
| write0_v[256], write1_v[256] | V | weak-write word-line threshold of 256 copies (the code step) |
| t_clk_wl_ns | ns | flops, timing, decoder and word-line drivers on the extracted array, clock to the far word line |
| t_wl_sae_ns | ns | the same run, far word line to sae, with the 16 sense amplifiers as the load of sae |
| c_bitline_ff | fF | extracted array with its column circuits, every bl discharged from vdd by 3 uA (about 0.3 V in 2 ns, the swing of a read), largest column |
| i_read_ua | uA | aged cell holding 0, bitline at vdd, word line at the code's level |
| t_latch_ns, tau_latch_ns, dv_latch_ref_mv | ns, mV | 16 sense amplifiers with their output buffers, sae to dout from 100 mV and 1 V |
| offset_mean_mv, offset_sigma_mv, sense_sigmas | mV | sense amplifier offset after a read of 1, 24 copies; sigma at its 95% upper bound |
| snm_mean_mv, snm_sigma_mv | mV | aged read SNM of 40 mismatched copies (seed 17) at the code's level |
| writability_mv | mV | aged nominal cell, bitline sweep at the code's level |
| retention_na | nA | the array half and the logic half of passive_guard in retention, each averaged over the second microsecond |

## Equations

The word line follows the regulator's own law, vdd - vwl = vref R(code)/Rref, so the model takes the underdrive of each code from the table and scales it with its vref pin:

    vwl(code) = vdd - (vdd_param - vwl_code(code)) * vref / vref_param

After each clock edge vwl moves toward vwl(code) by at most the fall or rise step of one cycle. In retention vwl is 0, and after ret falls it rises one step a cycle, so the wake-up comes out of the same code-step figures. An access below the lowest regulated level, or at a supply outside 1.60 to 2.00 V, leaves the row unknown.

A read is built from its parts:

    dv_sae   = min(i_read * t_wl_sae / c_bitline, vdd)
    t_sense  = t_latch + tau_latch * ln(dv_latch_ref / dv_sae)
    t_access = t_clk_wl + t_wl_sae + t_sense

The read is valid only where dv_sae reaches |offset_mean| + sense_sigmas x offset_sigma. The time to develop that difference, c_bitline x dv_needed / i_read, is printed as t_develop_ns, and the margin in sigmas as sense_margin_sigmas. dout takes the row t_access after the rising edge, or unknown where the read is not valid.

While ret is high the model's supply_na holds retention_na; it has no figure for the active current, and holds -1 outside retention.

A write with the normal driver stores the data where writability_mv is positive. With test_weak, a cell flips only where the word line has reached its own threshold for that direction, and every cell keeps its state, which the trim's stale-pass cases need.

## Read failure probability

model.read_pfail_aged is the probability that a cell's aged read SNM is zero or less. The model takes the SNM as normal, with the mean and sigma of the 40 copies, and integrates the unit normal's upper tail from mean/sigma by Simpson's rule (4,000 intervals over 16 sigma):

    p_fail = Q(snm_mean / snm_sigma)

The tail is the assumption. Forty copies fix the mean and sigma to a few percent, but they say nothing of the tail beyond about 2 sigma, and a butterfly's largest square is the smaller of two lobes, whose spread need not be normal. A p_fail far below 1e-9 is therefore read as "the mean lies more than six sigma from zero", not as a number of failing cells. The aim of the specification's stretch row is the six-sigma figure, Q(6) = 9.9e-10 per cell.

## Agreement with the extracted column

model.access_error_pct holds the model's read access against a read of the far row on the extracted array, every far cell aged, every latch without a skew, at the same code and corner (the column deck of the access bench, run inside the model bench). The model's parts come from their own decks and the column's figure is never read into the model. The access bench's clk_to_out_ns is a different case: it puts the six-sigma design points of cell current and latch offset in its columns, so it is later by the latch's slower decision.

## Model fault

tests/faults/sense_chain_short.patch removes the third cell (clkdlybuf4s25_1) of the sense-enable chain, a slip that a designer could make while trimming the delay. It moves the model: the model bench at ss on a patched copy of the tree of commit e29a29c (`signoff sim signoff/passive_guard.toml model --corner ss -j 1 --samples 0`) gave t_wl_sae_ns 1.481 against 1.788 ns and access_ns 4.78 against 5.06 ns, with the column read at 4.84 against 5.14 ns, so the model follows the slip (1.3% apart). The model's own sense margin stays high (92 sigma), because its read is that of the nominal aged cell. The access bench at ss on the same copy gave a sense margin of 5.56 sigma at column 13 with every read correct, so sense_margin catches the fault at ss, while read_access is still met (5.82 ns).

Before that the fault removed the last cell. With the chain of commit e29a29c, whose last cell is a clkdlybuf4s50_1, that took so much delay that the far cell of column 11 read back 1 at ss, and signoff counted the broken read as an error and not a catch (full run at e29a29c). Taking the last cell as clkdlybuf4s25_1 instead gave 5.41 sigma and dropping the third cell 5.56 sigma, both with the read intact; the second was kept, as the plainer slip.

## Failures met

**The bitline capacitance missed the read's swing.** The bitline deck pulled every bl by 20 uA for 2 ns, a fall of about 2 V that ended well below ground, so the figure weighed the junctions over the wrong range. When the write driver gained its bitline hold, whose drain adds most near vdd, the figure at ss moved only from 22.35 to 22.46 fF. The pull is now 3 uA, about 0.3 V below vdd, the swing of a read. The full run at commit e29a29c gave 17.1 to 20.0 fF over the corners, and model_agreement stayed at 2.1% or less.

**Parameter names were not compared.** The first parameter loader used a case statement on the string read from the file. Icarus 13 compiled it, then reported an operand width mismatch (VVP ERROR) at every line and matched nothing, so every table stayed at zero and the code step's trim passed code 2 where code 19 was right. The loader now compares names in an if-chain, and run_icarus fails on any VVP ERROR as well as on $fatal.

**A whole-macro retention deck took five minutes.** The first retention figure came from passive_guard held in retention for 2 us after the code was restored. It gave 9.07 nA at tt against the standby bench's 8.46 nA, but its initial solution went into dynamic gmin stepping with the cells' .ic lines and took about 210 s of the 300 s. A plain operating point was fast (6 s) but left every cell at its metastable point (0.67 V on both nodes, 636 uA). The macro is now simulated in two halves, which split passive_guard_core's own lines: the array with its write drivers and sense amplifiers at the levels that the logic holds in retention (precharge on, word lines, sae and wen low), and the logic and regulator, whose trim is reset and whose flops take one edge with the access disabled, with the output latches' level held on the q nets. At tt they gave 3.38 and 5.58 nA, 8.96 nA in all, in 7 s and 30 s. Both this figure and the whole-macro 2 us run fall short of the standby bench, which holds the macro in retention for 10 us after writes and gives 11.6 nA at tt but 37.3 nA at ff against the halves' 36.5 nA (runs at commits adfba3e and 6aca073). The difference at tt was not traced. The model's retention current is therefore read as an estimate, about a quarter low at tt and 2% low at ff; ss, sf and fs have no whole-macro figure to hold it against. The standby row is judged on the standby bench alone.

**The first model fault broke the read instead of moving a figure.** The first planted fault removed the chain's first cell (clkdlybuf4s50_1) and named read_access. At ss the far cell of column 9, weakened to its point of the six-sigma budget, read back 1, so the access bench stopped without a figure. In the full run at commit 6aca073 signoff counted that as an error, not as a failing row (no item of read_access went from pass to fail), and the faults check failed. The fault now removes the last cell, whose loss keeps every read correct and takes the sense margin at ss below its 6 sigma, and names sense_margin. Its rerun costs the access bench at five corners.
