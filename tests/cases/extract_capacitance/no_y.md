# inverter, extracted

| Net | C (fF) |
|---|---|
| A | 0.15817 |
| VGND | 0.00000 |
| VNB | 0.85000 |
| VPB | 0.70000 |
| VPWR | 0.12668 |
