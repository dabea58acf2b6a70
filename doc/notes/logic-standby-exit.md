The first standby case in the logic testbench raised `irq` one cycle after standby exit, and in a second try declared lock at once.

- Cause: at the exit the lock detector still held the baseline and the quiet-cycle count from before standby. On the cycle of the restart pulse the old baseline met the new running count and read as a slip, and the old count of 4096 quiet cycles read as lock.
- Fix: the restart cycle masks the slip, the window fault and the lock flag, and the quiet-cycle count clears whenever the loop is not closed. The standby case now relocks 27.4 us after exit with `lost_lock` clear.
