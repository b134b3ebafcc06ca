clock watchdog at ff_hot
.include tests/cases/channel_ff_hot.inc
.include tests/cases/clock_watchdog.inc
.end
