* THRESHOLD TRIANGLE AT 0.2 V/MS
.param rate=200
.include benches/triangle.inc
