# ump_pufsw_1

ump_pufsw_1 is the challenge-steered crossing stage of the arbiter-PUF race line. It is double height and has the inputs TI, BI and C and the outputs TO and BO. With C low the top input drives the top output and the bottom input the bottom output. With C high the two paths cross. The cell is not drawn yet.

## 1. Race balance

The race devices are small and identical in every path and are drawn as mirror images about the cell's horizontal centre line. Two crossing wires cannot be exact mirror images on one layer, so a crossed stage may keep a systematic skew c between its crossing paths. Crossing also swaps the paths, so a stage passes on c minus the skew it receives. With every stage crossed the skews run c, 0, c, 0 along the line and end near zero whatever c is, so the all-ones challenge of race_balance_crossed cannot show c.

The race line is therefore also held, on the cell line and on the routed line, to the same sigma/mean limit of 1 with a challenge that crosses an odd number of stages (the last stage only). The locked rows race_balance_last_crossed and race_routed_balance_last_crossed state this limit, and they stay on signoff/pending until the race line benches exist.

No fixed set of challenges covers every line, because the skews of different segments can cancel for the challenges chosen and add for others. The race benches therefore measure every stage output in the all-zeros and all-ones races, sum the segment delays for all 256 challenges and print the largest magnitude as worst_systematic_ps.
