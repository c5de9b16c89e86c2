/* laoclockgen bring-up */
#include <stdarg.h>
#include <stdint.h>
#include <stdio.h>
#include <string.h>

#include "bringup.h"
#include "laoclockgen_regs.h"

#define LOCK_LIMIT_US 50.0
#define HOLD_US 10.0

/* A poll waits POLL_CYCLES and reads STATUS, five cycles of 12.8 ns in all. LOCK_POLLS cover
   about 64 us, so a lock that comes after the 50 us limit is still timed before it fails. */
#define POLL_CYCLES 4u
#define LOCK_POLLS 1000u
#define FALL_POLLS 16u

struct rate {
    unsigned n;
    unsigned field;
};

struct codes {
    unsigned band;
    unsigned pump;
    int kvcount;
};

static const struct rate n32 = {32, LAOCLOCKGEN_RATE_N32};
static const struct rate n31 = {31, LAOCLOCKGEN_RATE_N31};

static const char *step = "start";

static void say(const char *format, ...)
{
    va_list arguments;

    printf("bringup: %9.3f us  ", platform_time_us());
    va_start(arguments, format);
    vprintf(format, arguments);
    va_end(arguments);
    putchar('\n');
    fflush(stdout);
}

static int fail(const char *format, ...)
{
    va_list arguments;

    printf("bringup: %9.3f us  FAIL %s: ", platform_time_us(), step);
    va_start(arguments, format);
    vprintf(format, arguments);
    va_end(arguments);
    putchar('\n');
    fflush(stdout);
    return 1;
}

static void figure(const char *name, double value)
{
    printf("%s = %.6g\n", name, value);
    fflush(stdout);
}

/* Read a register whose bits outside MASK must read 0 */
static int read_register(unsigned address, unsigned mask, const char *name, unsigned *value)
{
    unsigned data = platform_read(address);

    if (data & ~mask & 0xffu)
        return fail("%s reads 0x%02x, with bits outside 0x%02x set", name, data, mask);
    *value = data;
    return 0;
}

static int read_codes(struct codes *codes)
{
    unsigned low = platform_read(LAOCLOCKGEN_KVCOUNT_LO);
    unsigned high = platform_read(LAOCLOCKGEN_KVCOUNT_HI);

    codes->kvcount = (int16_t)(uint16_t)((high << 8) | low);
    if (codes->kvcount <= 0 || codes->kvcount > (int)LAOCLOCKGEN_KVCOUNT_MAX)
        return fail("KVCOUNT %d outside 1 to %u", codes->kvcount, LAOCLOCKGEN_KVCOUNT_MAX);
    if (read_register(LAOCLOCKGEN_BAND, LAOCLOCKGEN_BAND_MASK, "BAND", &codes->band))
        return 1;
    return read_register(LAOCLOCKGEN_PUMP, LAOCLOCKGEN_PUMP_MASK, "PUMP", &codes->pump);
}

/* Poll STATUS until lock, timed from START_US. A calibration that ends on the way is
   printed when cal_done rises from its value in PREVIOUS. */
static int wait_lock(double start_us, unsigned previous, double *took_us)
{
    unsigned poll, status;
    struct codes codes;

    for (poll = 0; poll < LOCK_POLLS; poll++) {
        platform_wait_cycles(POLL_CYCLES);
        if (read_register(LAOCLOCKGEN_STATUS, LAOCLOCKGEN_STATUS_MASK, "STATUS", &status))
            return 1;

        if ((status & LAOCLOCKGEN_STATUS_CAL_DONE) && !(previous & LAOCLOCKGEN_STATUS_CAL_DONE)) {
            if (read_codes(&codes))
                return 1;
            say("calibrated after %.2f us: band %u, pump code %u, KVCOUNT %d",
                platform_time_us() - start_us, codes.band, codes.pump, codes.kvcount);
        }
        previous = status;

        if (status & LAOCLOCKGEN_STATUS_LOCK) {
            *took_us = platform_time_us() - start_us;
            return 0;
        }
        if ((status & LAOCLOCKGEN_STATUS_CAL_FAIL) && !(status & LAOCLOCKGEN_STATUS_BUSY))
            return fail("cal_fail set after %.2f us (STATUS 0x%02x)", platform_time_us() - start_us, status);
    }
    return fail("no lock in %u polls of STATUS, %.2f us", LOCK_POLLS, platform_time_us() - start_us);
}

/* Check the status and codes once locked, against STORED where the rate was calibrated before */
static int check_lock(const struct rate *rate, double took_us, const struct codes *stored,
                      struct codes *codes)
{
    char name[32];
    unsigned status;
    const unsigned wanted = LAOCLOCKGEN_STATUS_LOCK | LAOCLOCKGEN_STATUS_CAL_DONE;

    if (read_register(LAOCLOCKGEN_STATUS, LAOCLOCKGEN_STATUS_MASK, "STATUS", &status))
        return 1;
    if (read_codes(codes))
        return 1;
    say("locked at N = %u after %.2f us: band %u, pump code %u", rate->n, took_us, codes->band, codes->pump);
    if (!stored) {
        snprintf(name, sizeof name, "band_n%u", rate->n);
        figure(name, codes->band);
        snprintf(name, sizeof name, "code_n%u", rate->n);
        figure(name, codes->pump);
        snprintf(name, sizeof name, "kvcount_n%u", rate->n);
        figure(name, codes->kvcount);
    }

    if ((status & ~LAOCLOCKGEN_STATUS_BUSY) != wanted)
        return fail("STATUS 0x%02x in lock, expected lock and cal_done alone", status);
    if (took_us > LOCK_LIMIT_US)
        return fail("lock after %.2f us, limit %.0f us", took_us, LOCK_LIMIT_US);
    if (stored && (codes->band != stored->band || codes->pump != stored->pump))
        return fail("band %u and pump code %u, but N = %u calibrated to band %u and pump code %u",
                    codes->band, codes->pump, rate->n, stored->band, stored->pump);
    return 0;
}

/* Wait, then check that lock held */
static int hold(void)
{
    unsigned status;

    platform_wait_us(HOLD_US);
    if (read_register(LAOCLOCKGEN_STATUS, LAOCLOCKGEN_STATUS_MASK, "STATUS", &status))
        return 1;
    if (!(status & LAOCLOCKGEN_STATUS_LOCK) || (status & LAOCLOCKGEN_STATUS_LOSS_OF_LOCK))
        return fail("lock not held for %.0f us (STATUS 0x%02x)", HOLD_US, status);
    say("lock held for %.0f us", HOLD_US);
    return 0;
}

/* Write RATE and time the relock from the write. Lock must fall within FALL_POLLS reads. */
static int change_rate(const struct rate *from, const struct rate *to, const struct codes *stored,
                       struct codes *codes)
{
    char name[64];
    double start_us, took_us;
    unsigned poll, status = LAOCLOCKGEN_STATUS_LOCK;

    step = stored ? "relock with stored codes" : "relock with calibration";
    say("RATE to N = %u", to->n);
    start_us = platform_time_us();
    platform_write(LAOCLOCKGEN_RATE, (uint8_t)to->field);

    for (poll = 0; poll < FALL_POLLS && (status & LAOCLOCKGEN_STATUS_LOCK); poll++)
        if (read_register(LAOCLOCKGEN_STATUS, LAOCLOCKGEN_STATUS_MASK, "STATUS", &status))
            return 1;
    if (status & LAOCLOCKGEN_STATUS_LOCK)
        return fail("lock still set %u reads after the write", FALL_POLLS);

    if (wait_lock(start_us, status, &took_us))
        return 1;
    snprintf(name, sizeof name, "relock_us_%u_to_%u%s", from->n, to->n, stored ? "" : "_uncalibrated");
    figure(name, took_us);
    return check_lock(to, took_us, stored, codes);
}

int bringup(const char *rate)
{
    const struct rate *first, *second;
    struct codes first_codes, second_codes, codes;
    unsigned status, control, value;
    double start_us, took_us;

    if (strcmp(rate, "10") == 0) {
        first = &n32;
        second = &n31;
    } else if (strcmp(rate, "9p6875") == 0) {
        first = &n31;
        second = &n32;
    } else {
        printf("bringup: unknown rate '%s', give 10 or 9p6875\n", rate);
        return 2;
    }
    say("bring-up at %s Gb/s: start at N = %u, then change to N = %u and back", rate, first->n,
        second->n);

    /* Check the state after reset */
    step = "reset";
    if (read_register(LAOCLOCKGEN_STATUS, LAOCLOCKGEN_STATUS_MASK, "STATUS", &status) ||
        read_register(LAOCLOCKGEN_CTRL, LAOCLOCKGEN_CTRL_MASK, "CTRL", &control))
        return 1;
    if (status != 0 || control != 0)
        return fail("STATUS 0x%02x and CTRL 0x%02x after reset, expected 0", status, control);

    /* Set the windows and the rate */
    step = "registers";
    platform_write(LAOCLOCKGEN_WINDOWS, 0);
    platform_write(LAOCLOCKGEN_RATE, (uint8_t)first->field);
    if (read_register(LAOCLOCKGEN_WINDOWS, LAOCLOCKGEN_WINDOWS_MASK, "WINDOWS", &value))
        return 1;
    if (value != 0)
        return fail("WINDOWS reads 0x%02x after a write of 0", value);
    if (read_register(LAOCLOCKGEN_RATE, LAOCLOCKGEN_RATE_MASK, "RATE", &value))
        return 1;
    if (value != first->field)
        return fail("RATE reads 0x%02x after a write of 0x%02x", value, first->field);
    say("windows of 256 and 1024 cycles, RATE for N = %u", first->n);

    /* Enable and start */
    step = "lock from enable";
    start_us = platform_time_us();
    platform_write(LAOCLOCKGEN_CTRL, LAOCLOCKGEN_CTRL_ENABLE | LAOCLOCKGEN_CTRL_START);
    say("enable and start");
    if (wait_lock(start_us, 0, &took_us))
        return 1;
    figure("lock_us", took_us);
    if (check_lock(first, took_us, NULL, &first_codes) || hold())
        return 1;

    /* Change N, the first time with a calibration of the new rate */
    if (change_rate(first, second, NULL, &second_codes) || hold())
        return 1;
    if (change_rate(second, first, &first_codes, &codes) || hold())
        return 1;
    if (change_rate(first, second, &second_codes, &codes) || hold())
        return 1;

    say("every step passed");
    return 0;
}
