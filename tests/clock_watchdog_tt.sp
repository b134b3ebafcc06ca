clock watchdog at tt
.include tests/cases/channel_tt.inc
.include tests/cases/clock_watchdog.inc
.end
