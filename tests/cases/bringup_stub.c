/* Register stub for the bring-up code */
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "bringup.h"
#include "laoclockgen_regs.h"

#define CYCLE_US 0.0128

struct codes {
    unsigned band;
    unsigned pump;
    unsigned kvcount;
};

/* Codes of each RATE value, N = 32 and N = 31 */
static const struct codes trimmed[2] = {{6, 6, 27}, {8, 7, 25}};

static const char *scenario = "lock";
static double now_us;
static double event_us = -1.0;
static int calibrating;
static int calibrated[2];
static int lock_stuck;
static unsigned control, rate, active, windows, last_trim;

static int is(const char *name) { return strcmp(scenario, name) == 0; }

/* Times from enable or a change of N, in us */
static double lock_time(void)
{
    if (!calibrating)
        return is("wrong_stored") ? 2.5 : 2.0;
    if (is("late") && !calibrated[active ^ 1u])
        return 55.0;
    if (is("slow_relock") && calibrated[active ^ 1u])
        return 52.0;
    return 34.7;
}

static unsigned status(void)
{
    double since = now_us - event_us;
    unsigned done = calibrated[active] ? LAOCLOCKGEN_STATUS_CAL_DONE : 0u;

    if (event_us < 0.0)
        return 0;
    if (lock_stuck)
        return LAOCLOCKGEN_STATUS_LOCK | done;
    if (is("cal_fail"))
        return since < 17.0 ? LAOCLOCKGEN_STATUS_BUSY : LAOCLOCKGEN_STATUS_CAL_FAIL;
    if (is("retry_fail"))
        return since < 86.0 ? LAOCLOCKGEN_STATUS_BUSY : LAOCLOCKGEN_STATUS_CAL_FAIL;
    if (is("never"))
        return LAOCLOCKGEN_STATUS_BUSY;
    if (calibrating && since >= 32.0 && !calibrated[active]) {
        calibrated[active] = 1;
        last_trim = trimmed[active].kvcount;
        done = LAOCLOCKGEN_STATUS_CAL_DONE;
    }
    if (since < lock_time())
        return done | LAOCLOCKGEN_STATUS_BUSY;
    if (is("lost") && since > lock_time() + 5.0)
        return done | LAOCLOCKGEN_STATUS_LOSS_OF_LOCK;
    if (is("late_loss") && since > lock_time() + 60.0)
        return done | LAOCLOCKGEN_STATUS_LOSS_OF_LOCK;
    return done | LAOCLOCKGEN_STATUS_LOCK;
}

void platform_write(unsigned address, uint8_t data)
{
    printf("stub: write %u 0x%02x\n", address, data);
    now_us += CYCLE_US;
    switch (address) {
    case LAOCLOCKGEN_CTRL:
        control = data & LAOCLOCKGEN_CTRL_MASK;
        if (data & LAOCLOCKGEN_CTRL_START) {
            event_us = now_us;
            active = rate;
            calibrating = 1;
        }
        break;
    case LAOCLOCKGEN_RATE:
        rate = data & LAOCLOCKGEN_RATE_MASK;
        if (event_us >= 0.0 && rate != active) {
            lock_stuck = is("stuck_lock");
            active = rate;
            calibrating = !calibrated[active];
            event_us = now_us;
        }
        break;
    case LAOCLOCKGEN_WINDOWS:
        windows = data & LAOCLOCKGEN_WINDOWS_MASK;
        break;
    default:
        break;
    }
}

uint8_t platform_read(unsigned address)
{
    struct codes codes = trimmed[active];

    now_us += CYCLE_US;
    if (is("wrong_stored") && !calibrating)
        codes.band += 1;
    switch (address) {
    case LAOCLOCKGEN_CTRL:
        return (uint8_t)(control & ~LAOCLOCKGEN_CTRL_START);
    case LAOCLOCKGEN_RATE:
        return (uint8_t)rate;
    case LAOCLOCKGEN_STATUS:
        return (uint8_t)status();
    case LAOCLOCKGEN_BAND:
        return (uint8_t)(codes.band | (is("reserved") ? 0x10u : 0u));
    case LAOCLOCKGEN_PUMP:
        return (uint8_t)codes.pump;
    case LAOCLOCKGEN_WINDOWS:
        return (uint8_t)windows;
    case LAOCLOCKGEN_KVCOUNT_LO:
        return (uint8_t)((is("negative_count") ? 0xfff0u : last_trim) & 0xffu);
    case LAOCLOCKGEN_KVCOUNT_HI:
        return (uint8_t)((is("negative_count") ? 0xfff0u : last_trim) >> 8);
    default:
        return 0;
    }
}

void platform_wait_cycles(unsigned cycles) { now_us += cycles * CYCLE_US; }

void platform_wait_us(double us) { now_us += us; }

double platform_time_us(void) { return now_us; }

int main(int argc, char **argv)
{
    if (argc != 3) {
        printf("usage: %s RATE SCENARIO\n", argv[0]);
        return 2;
    }
    scenario = argv[2];
    return bringup(argv[1]);
}
