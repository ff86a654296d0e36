# A dead part passing the wake, startup and cycle rows

A buffer whose bias never starts keeps its output where power-down left it. If the final value is taken from the end of the bench's own transient, the output is always within 1 mV of it, and wake_us, ready_us and error_uv all pass. This was shown by wiring the start-up injector's source to its own drain: the output stayed at 0.3 mV from vss and at 1.1985 V from vdd for the whole run at typ.

Fix: the final value is a separately solved live operating point at the same input, and the wake, startup, cycle and supply benches print end_mv, the distance of the output from the input at the end of the run, which rows of the project's own hold under 10 mV. With the same wiring slip the wake row reads 4 us and wake_live reads 800 mV; the slip is kept as the planted fault dead_startup.
