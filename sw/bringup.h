/* Bring-up platform */
#ifndef BRINGUP_H
#define BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register port, one access a clk_logic cycle */
void platform_write(unsigned address, uint8_t data);
uint8_t platform_read(unsigned address);

/* Waits, and the time since reset */
void platform_wait_cycles(unsigned cycles);
void platform_wait_us(double us);
double platform_time_us(void);

/* Start, lock and change of N at RATE ("10" or "9p6875"); 0 when every step passed */
int bringup(const char *rate);

#ifdef __cplusplus
}
#endif

#endif
