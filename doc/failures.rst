.. ---------------------------------------------------------------------------
.. failures.rst   design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

===============
Design failures
===============

Each entry names the block, what went wrong, its cause and the fix. Figures
come from block benches at the typical corner unless a corner is named.

1. Core, unit too slow
   A unit of 2/4 um at l = 0.5 um, chosen for gate area, ran the chain at
   2.4 GHz from a 1.0 V reservoir. The delay of a self-loaded inverter grows
   with the square of its length. Fixed with l = 0.18 um and 16/32 um of
   width, which keeps 2.9 um2 of NMOS gate for the mismatch row and reaches
   7.5 GHz near a 0.9 V reservoir.

2. Core, backward carries
   With minimum switches every plate node carried about 0.9 fF of switch
   junction and landing that does not scale with the bit weight. The carry
   15/16 stepped back by 0.15 mV (0.28 LSB) and the higher carries further.
   Fixed with carry trims on bits 4 to 9 (2.6 to 97 fF of MIM), each
   covering the fixed charge of the bits below, which leaves every carry
   0.24 to 0.49 mV forward at typical and 0.13 to 0.49 mV at fast_cold.

3. Core, reservoir recharge too slow
   A 0.5 um recharge device left C_R about 2 % short of vdd after 40 ns of
   IDLE, so V_res depended on the previous word and steps ranged from 0.3
   to 0.86 mV. Fixed with a 1.5 um device (4.8 ns to recharge C_R), which
   adds about 0.7 fF of coupling from vdd into the reservoir.

4. Combiner, pair cell sensing with NMOS gates only
   A pair cell whose e inputs drove NMOS gates against a vddc pull-up fired
   only above about 0.65 V_res, because the lv threshold (0.5 V at typical)
   lies above V_res/2. Both inputs of a pair stay above 0.65 V_res for only
   39 ps, so no sub-pulse formed, and its keeper left 4.6 uA flowing at
   rest. Fixed by running the pair cell's first gates from the reservoir of
   the pair's odd unit: the core has a res port and the chain brings out the
   eight odd reservoirs.

5. PA, long pre-drivers into a low load
   A matching network that presented 22 ohm at the slice drive nodes needed
   40/76 um output devices and seven-stage tapers from the 1u/2u input
   inverter. The 62.5 to 77 ps pulses shrank along the taper: 0.56 pJ at
   typical and 0.25 pJ at slow_hot. Spare output inverters, added to even
   the slice loads, left 6 ps of slice skew.

6. PA, decoupling wired as diodes
   Thick-oxide devices meant as rail capacitors had drain and gate on the
   same rail and conducted 0.8 mA at rest. A MOS capacitor has its gate on
   one plate and source, drain and bulk together on the other.

7. Bias, slow settling after a supply ramp
   A plain beta multiplier with 2 pF on each node settled in 2.9 us after a
   supply ramp, because its loop gain near the operating point is about 2/3.
   Fixed with boosted copies switched in during a window timed by the cell's
   own current, and a separate shorter kick into vbn.

8. Bias, long core devices out of saturation
   Single long devices put the mirror in triode at 1.2 V (7.6 % current
   change for 60 mV of supply) and spread vbn from 0.74 to 0.87 V. Fixed
   with stacks of four l = 0.13 um devices, which also give the cell the
   PA's own threshold.

9. Bias, start-up charge on vbn
   Switching the boost copies at their sources while they were long devices
   dumped their channel charge onto vbn (33 mV). Fixed once the devices were
   short stacks with little gate area. The window's discharge current, drawn
   through its timing MIM, read as bias current until a latch pulled the
   window to ground as soon as it tripped.

10. Core, carry 7/8 at fast_cold
    Bit 3 had no trim, because its carry was 0.21 LSB forward at typical. At
    fast_cold and high words it fell to zero and once to -0.005 mV (word
    791), which made the tuning curve step back by 0.12 MHz. Fixed with a
    minimum MIM on bit 3 and the trims above it raised by the same charge,
    after which carry 7/8 reads 0.63 mV at fast_cold.

11. Combiner, NAND2 on the odd reservoir
    A NAND2 on r_i taking the raw e(2i) and e(2i+1) conducted for only about
    30 ps, because e(2i) rises slowly to 0.92 V_res and e(2i+1) starts to fall
    when e(2i) passes about 0.6 V_res; its output dipped to 0.78 V_res only.
    Second stages on r_i were slow as well: at V_res = 0.9 V an lv gate takes
    about 50 ps, close to the sub-pulse width. Not fixed in that form.

12. Combiner, NOR of reservoir-domain taps into vddc
    Inverters on r_i sharpen each edge, but a NOR on vddc whose PMOS gates see
    only V_res switches far from mid-swing, so its output rose early and fell
    late (314 ps wide pulses) or never reached the rail. Replaced by level
    shifters that each pass one step per burst and a NAND of the two fast
    edges. That cell gives full-swing pulses at the pair output, but 120 ps
    wide against the 66 ps sub-pulse, and the trees widen them further until
    they merge: still open.

13. PA, short tapers into a higher load
    A matching network presenting 58 ohm at the drive nodes was worked out on
    a linear model (1.5 pJ with an ideal 1 V square drive), but every
    transistor cut with two or three fan-out-3 stages after the 1u/2u input
    inverter lost the pulses: fan-out-3 edges are 76 ps at tt and 103 ps at
    ss 70 C, longer than the pulse. Balanced chains at fan-out 1.3 to 1.8 lose
    pulses within three to six stages at slow_hot, and skewed stages that
    survive slow_hot merge pulses at tt. The first PA is kept; its energy row
    stays open.

14. Tune bench, composition against direct runs at slow corners
    At slow_hot and slow_cold the step of the composed curve at the carry
    255/256 (near 2 GHz) differed from direct segment runs by 4.2 and
    5.7 MHz, against the 2 MHz the bench allows, with 17 and with 33 carrier
    samples alike, so the interpolation was not the cause. A sweep of the
    words in order matched settled single-word runs within 5 uV, which ruled
    out history. The likely cause was the 40 ns SHARE, which did not settle
    at the slow corners, together with different line drive in the divider
    and the segment runs. Fixed with SHARE of 6 cycles at 50 MHz in both,
    the chain's line drivers with 150 fF of line in both, and f(V_res) taken
    from each segment run's own V_res. Composed and direct steps now agree
    within 0.06 to 0.45 MHz.

15. Combiner, phase-splitter taps in the reservoir domain
    The first taps of the window-stack path were phase splitters on the odd
    reservoir, with even edges through the transmission-gate branch and odd
    edges through the inverter branch into identical level shifters. On a
    chain segment the even and odd paths differed by 17, 37 and 113 ps at
    slow_hot, typical and fast_cold. The transmission gate passes the
    chain's slow rising edge on to the shifter, which trips well above
    mid-swing when V_res is low. Replaced by a tap with no gate in the
    reservoir domain. Even edges drive a common-source NMOS and odd edges
    the source of a common-gate NMOS whose gate sits on the odd reservoir,
    both into the same cross-coupled latch on vddc, and a splitter on vddc
    then gives both line polarities. Even and odd line delays now differ by
    -3.7, +3 and +12.8 ps at fast_cold, typical and slow_hot, which still
    leaves fast_cold and slow_hot outside the 3 ps window budget.

16. Whole edge path, no operating point
    Decks holding the chain, the window-stack combiner, the PA and the bias
    together found no operating point even at typical. Both gmin and source
    stepping failed after about 9 CPU minutes. The decks now skip the
    operating point and start with uic from .ic values, with the rails
    charged and the sequencer in reset. A transient operating point in any
    log fails the run, because it leaves the tap latches wherever the ramp
    put them.

17. Core, t_r = t_f by PMOS width
    The drive node's high time is t_f/(t_r + t_f) of the chain, so the
    unit's PMOS was widened in search of t_r = t_f. At typical t_r/t_f
    reads 1.16 with 32 um, 1.11 with 40 um and 1.09 with 44 um. Only 56 um
    reaches 1.04, with a 12 % lower carrier and 92 mV of sag. A narrower
    NMOS (8 um) gives 1.005, but word 0 at slow_cold then reaches e5 only at
    about 8.7 ns, past the tune bench's 8 ns wait, which stalls the bench.
    Not fixed. The unit keeps 32 um, t_r/t_f stays 1.14 to 1.17, and the
    high time follows the chain's own ratio.

18. Core, carry 3/4 at the bcs cap corner
    With the trims on bits 5 to 9 raised, every carry reads 0.5 LSB or more
    at fast_cold except 3/4, which reads 0.494 LSB. The missing weight is
    smaller than one minimum MIM, and a junction trim on bit 2 would take
    about 0.26 LSB from every higher carry. Still open.

19. Standby deck, transient run twice
    The standby deck held .meas lines in the netlist together with a
    .control block that calls run. In batch mode ngspice then ran the
    analysis a second time, and every param measure of the second pass
    failed. All measures were moved into the .control block.

20. PA, pulse energy with window stacks (three attempts)
    The first window stacks (PMOS 12 um and NMOS 6 um per unit weight, 143 fF
    of coupling MIM per unit weight) gave 0.25 pJ at typical (carrier
    6.31 GHz) and 0.07 pJ at slow_hot (7.66 GHz) in the slice block bench.
    The drive node carries the drains of all 17 devices and its MIM, so each
    stack (about 130 ohm for the weight-4 slice at typical) cannot swing it
    rail to rail within a window. Attempt 1 halved the coupling MIM: 0.14 pJ
    at typical (6.31 GHz) and 0.04 pJ at slow_hot (8.02 GHz). Attempt 2
    doubled the stacks and their gate buffers: 0.38 pJ at typical
    (6.29 GHz), 0.32 pJ at 7.53 GHz once the tap line drivers were
    rebalanced, and 0.12 pJ at slow_hot (8.02 GHz). Attempt 3 doubled the
    stacks and halved the MIM: 0.18 pJ at typical (6.29 GHz) and 0.06 pJ at
    slow_hot (8.02 GHz). None comes near the 1 pJ row, which stays open with
    the best figure of attempt 2. The slow corners were run after the first
    IDLE was lengthened to 250 ns (entry 21), the 6.3 GHz typical runs
    before it.

21. Slice block bench, reservoirs short after the .ic start
    With a 60 ns first IDLE the slice block bench found V_res 16 mV below a
    segment run at the same word, so the carrier read 8 % low. The MOS
    decoupling on vdd and vddc starts without its internal charge under uic,
    and vdd was still 30 mV low when IDLE ended. The first IDLE now lasts
    250 ns.

22. Whole pulser, supply energy with doubled stacks
    With the doubled stacks of entry 20 the whole pulser served all three
    triggers at typical, but drew 74.5 pJ per 500 ns period at 7.5 GHz
    against 60 pJ. The return wave switches every gate buffer and stack
    back, so the edge path costs about twice the 20 pJ seen in one launch
    wave. The stacks went back to 12 um and 6 um per unit weight, which
    saves about 15 pJ, and the tap on e16, whose line drove only dummy
    inputs, gave way to a 20 fF load estimate. The supply energy then read
    59.3 pJ (60.2 pJ once the step limit was fixed, entry 25), and at
    slow_hot the weight-1 slice shows only 2 of its 8
    sub-pulses (a rise of 50 mV counts), where the doubled stacks showed 8
    in every slice. Still open.

23. Segment benches, 8 ns window under the tap load
    With the level-shifter taps the chain carries about 20 fF more on every
    edge, and at slow_cold word 0 (V_res 0.53 V) e5 crossed only about
    10 ns after fire. The span bench then failed its own check that every
    unit switches within the window. Segment runs now wait 12 ns.

24. Burst bench, timestep too small at slow_hot
    The whole-pulser run at slow_hot stopped with 'timestep too small' on
    vdd at 595 ns, while clk was held and the bias cell started up, with a
    10 ns step limit and reltol 1e-3. The same deck ran through with a 2 ns
    step limit, which the burst bench now uses.

25. Burst bench, supply energy under a coarse step limit
    With a 10 ns step limit the whole-pulser run at typical read 59.3 pJ per
    500 ns period. With the 2 ns limit that slow_hot needs (entry 24) the
    same run reads 60.2 pJ, against 60 pJ. The idle draw before the first
    trigger reads 11.7 uW against 10.1 uW, so the coarse step missed part of
    the current at every clock edge. The row is open at 60.2 pJ. The levers
    left are a C_R / C_tot of 0.42 (about 2.7 pJ of refresh) and tap line
    drivers sized for the present gate buffers.

26. Sequencer, clock power in the energy period
    Each of the 19 flops draws about 0.6 uW at 32 MHz with its data held,
    so the sequencer alone took 11.6 uW in IDLE at typical, which is most
    of the idle draw. Clock gates on the reset path, the wake path and the
    state machine cut the sequencer's IDLE draw to 3.8 uW in a transient
    of the synthesised netlist alone. The 500 ns energy period is busy for
    14 of its 16 clk cycles, however, so the burst bench at typical moved
    only from 60.2 to 59.8 pJ (first supply-energy attempt).

27. Standby and start-up benches, PA head left floating
    ngspice renames a node called vdd that stands 100th or later on an X
    line into a separate node {vdd} when the deck defines a parameter vdd.
    The PA's supply pins came after its 96 gate pins, so the standby and
    start-up benches never simulated the head device, and standby read
    1.02 uW at fast_hot where the connected head leaks 0.74 uA more
    (2.07 uW). The PA's supply pins now come first on every line.

28. Bias, first start-up keeper
    A PMOS from vbp into the kick window, gated by vbn, was meant to re-arm
    the kick after a collapse. The collapsed cell rests at about 0.3 V
    between vbp and vbn, below that device's threshold with body effect,
    so it never fired at slow_cold. A keeper acting on the kick window
    itself would need more than 100 nA to move its 0.15 pF within 1 us, and
    would draw that while the cell runs. The keeper now senses vbn on a
    small node of its own and pulls the kick window up through an inverter
    and a PMOS, for 28 nA at the fast corners.

29. Combiner, weight-1 gate buffers late at slow_hot
    The weight-1 gate buffers were drawn with one finger, so none of their
    drains was shared, and their stack gates switched 14 to 20 ps after
    those of the weight-4 slice at slow_hot, against a half period of
    62.5 ps. The slice block bench showed 2, 8 and 8 sub-pulses there.
    Every gate buffer now has two fingers per unit of weight. The full word
    then gave 8, 8 and 8, but the shaped word still gave 6 sub-pulses in
    the weight-1 slice, whose falls at sub-pulses 0 and 6 were 41 and 49 mV.

30. PA, weight-1 pull-down too weak on its own
    With the shaped word the weight-1 slice runs alone at sub-pulse 0, so
    its drive node works into the MIMs of the resting slices, and its
    pull-down stack removed only about a third of each rise. The weight-1
    slice now has the pull-down stacks of the weight-2 slice, with gate
    buffers to match. At slow_hot the slice block bench gives 8, 8 and 8
    sub-pulses with the full word and 8, 4 and 4 with the shaped word, with
    falls of 57 mV or more, also at the words for 7.4 and 6.4 GHz. The edge
    path at typical reads 11.56 pJ against 11.53 pJ before.

31. Core layout, minimum MIM area
    The fine cell of 1.14 um by 1.14 um has 1.2996 um2, under the kit's
    minimum MIM area of 1.30 um2. Every fine cell is now 1.15 um square.
    The PCell also draws the TopMetal1 plate of a small MIM 1.26 um wide,
    under the 1.64 um minimum, so the layout draws TopMetal1 over every
    cell itself.

32. Core layout, fixed capacitance on the divider nodes
    The extraction put 1.6 to 3.5 fF from each of the nodes n0 to n3 to
    vss, vdd and the gate lines, where the plan allows 0.3 fF: about
    0.45 fF of column exit, 0.9 fF of switch wiring and the TopMetal1 plate
    over each cell. Every bit weight must exceed the bits below it, so
    the carry trims grew from 0.35 to 1.13 pF, C_R had to grow to keep
    C_R/C_tot near 0.48 (at 0.40 the chain stalled at word 0 at both slow
    corners), and the MIM on res and the divider came to 6.61 pF per core.
    The burst bench at typical then read 70.9 pJ per pulse. Shorter
    stripes and trims placed on the column edges took 0.1 fF off each
    fine node and brought the trims to 1.02 pF and the MIM to 6.39 pF per
    core (second supply-energy attempt). With the fingers joined as in
    entry 33 the units run faster, the 7.5 GHz word sits at a lower V_res,
    and the burst bench at typical reads 73.3 pJ. The rest of the fixed
    charge sits in the Metal2 node lines and the drain pads, which only a
    new fine switch arrangement can remove. Slower units, which would put
    the 7.5 GHz word nearer vdd where a refresh moves less charge, are the
    other lever.

33. Extracted core, one device per MIM cell and per finger
    Magic gives every MIM cell of the divider its own cap_cmim, about
    1,250 a core, each with an inner node and a series resistor in the
    kit's model, and every finger of a transistor its own instance. Chain
    segments of extracted cores ran three to five times slower than the
    schematic. layout/reduce.py merges the cells of one node pair into one
    device of the same area and perimeter, and the fingers of one device
    into one instance with their count in ng, as the schematic draws them.
    Finger by finger, the kit's model treats each finger as a lone device,
    and a segment at slow_hot ran 18 % slower than with the joined device.

34. Tune bench, composed step at 383/384 at slow_cold
    On the drawn core the composed tuning curve stepped -16.1 MHz at
    383/384 at slow_cold, while direct segment runs at reltol 1e-5 gave
    +14.2 MHz there. The divider model built word 383 from the sum of
    seven single-bit weights, whose small errors added up to about one
    LSB. Each block of the word now takes its lower part from the measured
    word below it (383 from 127), and the composed step reads 2.4 MHz or
    more over the whole word at slow_cold.

35. Sign-off faults, KLayout runs side by side
    Two planted faults rebuilt the layout at the same time, and one build
    stopped because the kit's PCell library writes its preprocessed
    modules under fixed names in the temporary folder and removes them
    afterwards. Every KLayout run of the Makefile now has a temporary
    folder of its own.

36. Burst bench, timestep too small with the extracted cores
    With the extracted cores the whole-pulser run stopped with 'timestep
    too small' on vdd at 185 ns at slow_cold, while the first precharge
    filled the reservoirs, and at 367 ns at fast_cold. The same deck ran
    through with the schematic core, or with the extracted core's coupling
    capacitors between signal nets left out, and the default solver did
    not help at slow_cold. A shunt of 1 Tohm from every node to ground
    (rshunt), 1 pA per volt, carried the run through.
