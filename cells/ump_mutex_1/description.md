# ump_mutex_1 : Request/grant mutex

ump_mutex_1 is a two-way mutual exclusion element. Each of its two clients raises its request (R1 or R2) and waits for its grant (G1 or G2), and at most one grant is high at any time. A grant follows its own request while the other grant is low, and both grants hold while both requests are high, so the first request to arrive keeps the grant until it is withdrawn. The cell decides every response of the block's arbiter PUF, so it must give exactly one clean grant for any separation of the two requests, an exact tie included.

## Function

G1 follows R1 while G2 is low, and G2 follows R2 while G1 is low. While both requests are high the grants hold, and when the granted request falls the grant passes to the waiting side. Requests that arrive together leave the latch balanced between its two states for a time that grows without bound as the separation shrinks, and no grant rises until the latch has left that state. A tie is therefore resolved in unbounded time, and a client must wait for its grant rather than for a fixed delay.

## Circuit

The decision is made by two cross-coupled NAND gates, L1 = !(R1 & L2) and L2 = !(R2 & L1), whose outputs are low on the winning side. Each grant is taken from the latch through a metastability filter, a pfet whose source is the other side's latch node and an nfet to ground, both gated by the grant's own latch node. The filter node F1 can rise only once L2 stands a pfet threshold above L1, so it stays low while the latch hangs between its states with both nodes near the same level. Two inverters buffer F1 to the pin, so that the load on G1 never reaches the latch.

The two halves are the same devices with the sides swapped. The upper row is the lower row turned by half a turn about the centre of the cell, so that every device, wire and contact of one side has an identical image on the other side and the cell has no built-in preference. A mirror about the middle rail alone would make the two cross-coupling wires cross each other. The latch nodes and filter nodes L1, L2, F1 and F2 are labelled in the layout so that a bench can reach them.

## Sizing

The latch devices take the widths of the kit's two-input NAND, which set the resolution time constant against the load of the filters on each latch node. The filter devices are small, so that they add little to that load, and the filter pfet is wider than the filter nfet so that a resolved latch opens it at the lowest supply. Each filter pfet joins its own filter node to the other side's latch node, so the latch and both filters form one stage. The table below names each stage by the nodes that it drives.

| Stage              | Drives         | Reason |
|--------------------|----------------|--------|
| Latch and filters  | L1, L2, F1, F2 | the kit NAND's widths in the latch, for the resolution time constant, and small filters to keep the latch light |
| First inverters    | G1b, G2b       | a pfet as wide as the filter's, so that with nominal devices a grant falls before the other rises in a hand-over at the lowest supply |
| Output inverters   | G1, G2         | the drive of the kit's sky130_fd_sc_hd__inv_1 |
