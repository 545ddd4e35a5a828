# ucx_a

| tt | ucx_a (pex) | sg13g2_buf_1 (kit) | ours/sg13g2_buf_1 |
|---|---:|---:|---:|
| area um2 | 5.00 | 5.44 | 0.92 |
| E rise fJ | 3.00 | 4.00 | 0.75 |
| E fall fJ | 6.00 | 2.00 | 3.00 |

speed: 2500 MHz, 1500 MHz
