clock watchdog at ss_cold
.include tests/cases/channel_ss_cold.inc
.include tests/cases/clock_watchdog.inc
.end
