/* laoclockgen bring-up */
#include <stdarg.h>
#include <stdint.h>
#include <stdio.h>
#include <string.h>

#include "bringup.h"
#include "laoclockgen_regs.h"

#define LOCK_LIMIT_US 50.0
#define HOLD_US 100.0

/* A poll waits POLL_CYCLES and reads STATUS, five cycles of 12.8 ns in all. LOCK_POLLS cover
   about 128 us, longer than the logic's two attempts with their 8 us lock waits, so a late lock
   is still timed and a second failed attempt is seen as cal_fail. */
#define POLL_CYCLES 4u
#define LOCK_POLLS 2000u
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
static double shortest_hold_us = -1.0;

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

static int fail(int result, const char *format, ...)
{
    va_list arguments;

    printf("bringup: %9.3f us  FAIL %s: ", platform_time_us(), step);
    va_start(arguments, format);
    vprintf(format, arguments);
    va_end(arguments);
    putchar('\n');
    fflush(stdout);
    return result;
}

static const char *result_name(int result)
{
    switch (result) {
    case BRINGUP_REGISTER:
        return "wrong register value";
    case BRINGUP_CAL_FAIL:
        return "cal_fail";
    case BRINGUP_LOCK_TIMEOUT:
        return "lock timeout";
    case BRINGUP_LOST_LOCK:
        return "lost lock";
    default:
        return "failure";
    }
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
        return fail(BRINGUP_REGISTER, "%s reads 0x%02x, with bits outside 0x%02x set", name, data, mask);
    *value = data;
    return 0;
}

static int read_codes(struct codes *codes)
{
    unsigned low = platform_read(LAOCLOCKGEN_KVCOUNT_LO);
    unsigned high = platform_read(LAOCLOCKGEN_KVCOUNT_HI);
    int result;

    codes->kvcount = (int16_t)(uint16_t)((high << 8) | low);
    if (codes->kvcount <= 0 || codes->kvcount > (int)LAOCLOCKGEN_KVCOUNT_MAX)
        return fail(BRINGUP_REGISTER, "KVCOUNT %d outside 1 to %u", codes->kvcount, LAOCLOCKGEN_KVCOUNT_MAX);
    if ((result = read_register(LAOCLOCKGEN_BAND, LAOCLOCKGEN_BAND_MASK, "BAND", &codes->band)))
        return result;
    return read_register(LAOCLOCKGEN_PUMP, LAOCLOCKGEN_PUMP_MASK, "PUMP", &codes->pump);
}

/* Poll STATUS until lock, timed from START_US. A calibration that ends on the way is
   printed when cal_done rises from its value in PREVIOUS. */
static int wait_lock(double start_us, unsigned previous, double *took_us)
{
    unsigned poll, status;
    struct codes codes;
    int result;

    for (poll = 0; poll < LOCK_POLLS; poll++) {
        platform_wait_cycles(POLL_CYCLES);
        if ((result = read_register(LAOCLOCKGEN_STATUS, LAOCLOCKGEN_STATUS_MASK, "STATUS", &status)))
            return result;

        if ((status & LAOCLOCKGEN_STATUS_CAL_DONE) && !(previous & LAOCLOCKGEN_STATUS_CAL_DONE)) {
            if ((result = read_codes(&codes)))
                return result;
            say("calibrated after %.2f us: band %u, pump code %u, KVCOUNT %d",
                platform_time_us() - start_us, codes.band, codes.pump, codes.kvcount);
        }
        previous = status;

        if (status & LAOCLOCKGEN_STATUS_LOCK) {
            *took_us = platform_time_us() - start_us;
            return 0;
        }
        if ((status & LAOCLOCKGEN_STATUS_CAL_FAIL) && !(status & LAOCLOCKGEN_STATUS_BUSY)) {
            /* Print the codes as read, without their checks, to show where calibration stopped */
            codes.band = platform_read(LAOCLOCKGEN_BAND);
            codes.pump = platform_read(LAOCLOCKGEN_PUMP);
            codes.kvcount = (int16_t)(uint16_t)((platform_read(LAOCLOCKGEN_KVCOUNT_HI) << 8) |
                                                platform_read(LAOCLOCKGEN_KVCOUNT_LO));
            return fail(BRINGUP_CAL_FAIL,
                        "cal_fail set after %.2f us (STATUS 0x%02x): band %u, pump code %u, KVCOUNT %d",
                        platform_time_us() - start_us, status, codes.band, codes.pump, codes.kvcount);
        }
    }
    return fail(BRINGUP_LOCK_TIMEOUT, "no lock in %u polls of STATUS, %.2f us", LOCK_POLLS,
                platform_time_us() - start_us);
}

/* Check the status and codes once locked, against STORED where the rate was calibrated before */
static int check_lock(const struct rate *rate, double took_us, const struct codes *stored,
                      struct codes *codes)
{
    char name[32];
    unsigned status;
    int result;
    const unsigned wanted = LAOCLOCKGEN_STATUS_LOCK | LAOCLOCKGEN_STATUS_CAL_DONE;

    if ((result = read_register(LAOCLOCKGEN_STATUS, LAOCLOCKGEN_STATUS_MASK, "STATUS", &status)))
        return result;
    if ((result = read_codes(codes)))
        return result;
    say("locked at N = %u after %.2f us: band %u, pump code %u", rate->n, took_us, codes->band, codes->pump);
    if (!stored) {
        snprintf(name, sizeof name, "band_n%u", rate->n);
        figure(name, codes->band);
        snprintf(name, sizeof name, "code_n%u", rate->n);
        figure(name, codes->pump);
        snprintf(name, sizeof name, "kvcount_n%u", rate->n);
        figure(name, codes->kvcount);
    }

    if (!(status & LAOCLOCKGEN_STATUS_LOCK) || (status & LAOCLOCKGEN_STATUS_LOSS_OF_LOCK))
        return fail(BRINGUP_LOST_LOCK, "lock lost at the first read after it (STATUS 0x%02x)", status);
    if (status & LAOCLOCKGEN_STATUS_CAL_FAIL)
        return fail(BRINGUP_CAL_FAIL, "cal_fail set in lock (STATUS 0x%02x)", status);
    if ((status & ~LAOCLOCKGEN_STATUS_BUSY) != wanted)
        return fail(BRINGUP_REGISTER, "STATUS 0x%02x in lock, expected lock and cal_done alone", status);
    if (took_us > LOCK_LIMIT_US)
        return fail(BRINGUP_LOCK_TIMEOUT, "lock after %.2f us, limit %.0f us", took_us, LOCK_LIMIT_US);
    if (stored && (codes->band != stored->band || codes->pump != stored->pump))
        return fail(BRINGUP_REGISTER, "band %u and pump code %u, but N = %u calibrated to band %u and pump code %u",
                    codes->band, codes->pump, rate->n, stored->band, stored->pump);
    return 0;
}

/* Poll STATUS for HOLD_US after lock; lock must stay set and loss_of_lock clear */
static int hold(void)
{
    unsigned reads = 0, status;
    double start_us = platform_time_us(), held_us = 0.0;
    int result;

    while (held_us < HOLD_US) {
        platform_wait_cycles(POLL_CYCLES);
        if ((result = read_register(LAOCLOCKGEN_STATUS, LAOCLOCKGEN_STATUS_MASK, "STATUS", &status)))
            return result;
        reads++;
        held_us = platform_time_us() - start_us;
        if (!(status & LAOCLOCKGEN_STATUS_LOCK) || (status & LAOCLOCKGEN_STATUS_LOSS_OF_LOCK))
            return fail(BRINGUP_LOST_LOCK, "lock lost %.2f us into the hold, at read %u (STATUS 0x%02x)", held_us,
                        reads, status);
    }
    if (shortest_hold_us < 0.0 || held_us < shortest_hold_us)
        shortest_hold_us = held_us;
    say("lock held for %.1f us, %u reads of STATUS", held_us, reads);
    return 0;
}

/* Write RATE and time the relock from the write. Lock must fall within FALL_POLLS reads. */
static int change_rate(const struct rate *from, const struct rate *to, const struct codes *stored,
                       struct codes *codes)
{
    char name[64];
    double start_us, took_us;
    unsigned poll, status = LAOCLOCKGEN_STATUS_LOCK;
    int result;

    step = stored ? "relock with stored codes" : "relock with calibration";
    say("RATE to N = %u", to->n);
    start_us = platform_time_us();
    platform_write(LAOCLOCKGEN_RATE, (uint8_t)to->field);

    for (poll = 0; poll < FALL_POLLS && (status & LAOCLOCKGEN_STATUS_LOCK); poll++)
        if ((result = read_register(LAOCLOCKGEN_STATUS, LAOCLOCKGEN_STATUS_MASK, "STATUS", &status)))
            return result;
    if (status & LAOCLOCKGEN_STATUS_LOCK)
        return fail(BRINGUP_REGISTER, "lock still set %u reads after the write", FALL_POLLS);

    if ((result = wait_lock(start_us, status, &took_us)))
        return result;
    snprintf(name, sizeof name, "relock_us_%u_to_%u%s", from->n, to->n, stored ? "" : "_uncalibrated");
    figure(name, took_us);
    return check_lock(to, took_us, stored, codes);
}

/* Every step from reset to the last change of N */
static int steps(const struct rate *first, const struct rate *second)
{
    struct codes first_codes, second_codes, codes;
    unsigned status, control, value;
    double start_us, took_us;
    int result;

    /* Check the state after reset */
    step = "reset";
    if ((result = read_register(LAOCLOCKGEN_STATUS, LAOCLOCKGEN_STATUS_MASK, "STATUS", &status)) ||
        (result = read_register(LAOCLOCKGEN_CTRL, LAOCLOCKGEN_CTRL_MASK, "CTRL", &control)))
        return result;
    if (status != 0 || control != 0)
        return fail(BRINGUP_REGISTER, "STATUS 0x%02x and CTRL 0x%02x after reset, expected 0", status, control);

    /* Set the windows and the rate */
    step = "registers";
    platform_write(LAOCLOCKGEN_WINDOWS, 0);
    platform_write(LAOCLOCKGEN_RATE, (uint8_t)first->field);
    if ((result = read_register(LAOCLOCKGEN_WINDOWS, LAOCLOCKGEN_WINDOWS_MASK, "WINDOWS", &value)))
        return result;
    if (value != 0)
        return fail(BRINGUP_REGISTER, "WINDOWS reads 0x%02x after a write of 0", value);
    if ((result = read_register(LAOCLOCKGEN_RATE, LAOCLOCKGEN_RATE_MASK, "RATE", &value)))
        return result;
    if (value != first->field)
        return fail(BRINGUP_REGISTER, "RATE reads 0x%02x after a write of 0x%02x", value, first->field);
    say("windows of 256 and 1024 cycles, RATE for N = %u", first->n);

    /* Enable and start */
    step = "lock from enable";
    start_us = platform_time_us();
    platform_write(LAOCLOCKGEN_CTRL, LAOCLOCKGEN_CTRL_ENABLE | LAOCLOCKGEN_CTRL_START);
    say("enable and start");
    if ((result = wait_lock(start_us, 0, &took_us)))
        return result;
    figure("lock_us", took_us);
    if ((result = check_lock(first, took_us, NULL, &first_codes)) || (result = hold()))
        return result;

    /* Change N, the first time with a calibration of the new rate */
    if ((result = change_rate(first, second, NULL, &second_codes)) || (result = hold()))
        return result;
    if ((result = change_rate(second, first, &first_codes, &codes)) || (result = hold()))
        return result;
    if ((result = change_rate(first, second, &second_codes, &codes)) || (result = hold()))
        return result;
    return BRINGUP_PASS;
}

int bringup(const char *rate)
{
    const struct rate *first, *second;
    int result;

    if (strcmp(rate, "10") == 0) {
        first = &n32;
        second = &n31;
    } else if (strcmp(rate, "9p6875") == 0) {
        first = &n31;
        second = &n32;
    } else {
        printf("bringup: unknown rate '%s', give 10 or 9p6875\n", rate);
        return BRINGUP_USAGE;
    }
    say("bring-up at %s Gb/s: start at N = %u, then change to N = %u and back", rate, first->n,
        second->n);

    result = steps(first, second);
    if (result != BRINGUP_PASS) {
        /* Clear enable, so that the IP neither retries nor holds a failed loop */
        platform_write(LAOCLOCKGEN_CTRL, 0);
        say("enable cleared, exit code %d (%s)", result, result_name(result));
        return result;
    }
    figure("hold_us", shortest_hold_us);
    say("every step passed");
    return BRINGUP_PASS;
}
