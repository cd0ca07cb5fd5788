# Review status

This table follows each finding of the design review (doc/design_review.rst) to the test
or run that covers it, with the figure it gave. Every figure is from the schematic
(transistor level with the synthesized logic as kit stdcell transistors), and names
its run: "full run" is `signoff run signoff/bacsub.toml` as `make test` runs it, and
the results table of the README repeats those figures.

| Finding | Test or run | Figure | Status |
|---|---|---|---|
REVIEW_ROWS
