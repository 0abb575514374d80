# DAC stubs from facing rows shorted

The first DAC drawing with bit 5 and bit 4 on a checkerboard failed LVS with most sum nodes merged into `sum5`.

Cause: the two rows on either side of a channel have their drain strips in the same columns. A stub from the upper row to a low track and a stub from the lower row to a high track ran on the same metal 2 column and overlapped.

Fix: the stubs are placed one by one, upright rows first. A stub whose column is taken by another net reaches sideways on metal 1 over its own gate to a free column before it rises, and the script checks every metal 1 and metal 2 shape against those already drawn, with Magic's spacing, before it draws one.
