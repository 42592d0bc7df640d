# Supply dips

VDD falls in 1 us to the dip level, stays there for 10 us and returns in 1 us, with VDDD up and the pins at tap 16. The start-up's re-arm delay runs on the bias cell's current, so the bias cell and the start-up must both come back by themselves. The table gives the lowest VREF during the dip and the time from VDD's return until VREF stays within 1% of its final value, in the working state at the end of each run.

`make supply-dips` on commit f93498f, drawn leaves extracted:

| Corner | Dip | Lowest VREF | Recovery |
|---|---|---|---|
| tt | 0.9 V | 0.201 V | 13.1 us |
| tt | 1.2 V | 0.174 V | 13.3 us |
| tt | 1.6 V | 0.788 V | 3.2 us |
| ss_cold | 0.9 V | 0.213 V | 21.3 us |
| ss_cold | 1.2 V | 0.114 V | 20.3 us |
| ss_cold | 1.6 V | 0.735 V | 16.2 us |
| ff_hot | 0.9 V | 0.389 V | 3.1 us |
| ff_hot | 1.2 V | 0.586 V | 1.8 us |
| ff_hot | 1.6 V | 0.871 V | 1.2 us |

Every run ends in the working state, with the start-up released and I4 on, and the core is back within 22 us, well inside the 100 us of the start-up row. The bench does not record whether the start-up acted during the dip. On commit 5f68e92, with a re-arm delay of 2 us, the same runs recovered in 0.8 to 19.3 us; the dip to 1.6 V at ss_cold now takes 16.2 us instead of 0.8 us. The bench does not record whether the start-up acted, so the cause of that difference was not traced.
