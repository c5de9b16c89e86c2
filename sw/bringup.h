/* Bring-up platform */
#ifndef BRINGUP_H
#define BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Exit codes of the bring-up. Verilator's own stop of the model exits with 1, so no step uses it. */
enum bringup_result {
    BRINGUP_PASS = 0,
    BRINGUP_USAGE = 2,
    BRINGUP_MODEL_STOPPED = 3,
    BRINGUP_REGISTER = 10,
    BRINGUP_CAL_FAIL = 11,
    BRINGUP_LOCK_TIMEOUT = 12,
    BRINGUP_LOST_LOCK = 13,
    BRINGUP_ASSERTIONS = 14
};

/* Register port, one access a clk_logic cycle */
void platform_write(unsigned address, uint8_t data);
uint8_t platform_read(unsigned address);

/* Waits, and the time since reset */
void platform_wait_cycles(unsigned cycles);
void platform_wait_us(double us);
double platform_time_us(void);

/* Start, lock and change of N at RATE ("10" or "9p6875"); an enum bringup_result */
int bringup(const char *rate);

#ifdef __cplusplus
}
#endif

#endif
