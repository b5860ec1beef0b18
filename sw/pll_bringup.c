/* PLL bring-up sequence */
#include "pll_bringup.h"

#include <stdarg.h>
#include <stdio.h>
#include <string.h>

static void note(const struct pll_bringup_settings *settings, const char *format, ...)
{
    char text[120];
    va_list args;

    if (settings->note == NULL)
        return;
    va_start(args, format);
    vsnprintf(text, sizeof text, format, args);
    va_end(args);
    settings->note(settings->note_context, text);
}

static int stop_at(struct pll_bringup_report *report, const char *step, int result)
{
    report->step = step;
    report->result = result;
    return result;
}

/* At one STATUS read a reference cycle, the lock bound covers the sequencer's slowest path to
   band fail (about 1300 cycles), and the calibration bound the trim's slowest search (six votes,
   about 350 cycles) nearly three times. A faster bus needs larger bounds. */
void pll_bringup_defaults(struct pll_bringup_settings *settings)
{
    memset(settings, 0, sizeof *settings);
    settings->n = 13;
    settings->trim_preset = 16;
    settings->lock_limit = 2000;
    settings->calibration_limit = 1000;
}

static int read_codes(struct pll *pll, struct pll_bringup_report *report)
{
    int result;

    result = pll_read_status(pll, &report->status);
    if (result == PLL_OK)
        result = pll_read_n(pll, &report->n);
    if (result == PLL_OK)
        result = pll_read_band(pll, &report->band);
    if (result == PLL_OK)
        result = pll_read_trim(pll, &report->trim);
    if (result == PLL_OK)
        result = pll_read_count(pll, &report->count);
    return result;
}

int pll_bringup(struct pll *pll, const struct pll_bringup_settings *settings, struct pll_bringup_report *report)
{
    struct pll_wait wait;
    uint8_t status;
    int result;

    memset(report, 0, sizeof *report);

    /* Check that the block answers */
    result = pll_read_status(pll, &status);
    if (result != PLL_OK)
        return stop_at(report, "access", result);
    note(settings, "block answers, status 0x%02x", status);

    /* Stop the loop */
    result = pll_stop(pll);
    if (result != PLL_OK)
        return stop_at(report, "stop", result);

    /* Clear old sticky bits */
    result = pll_clear_sticky(pll, PLL_STATUS_STICKY, &status);
    if (result != PLL_OK)
        return stop_at(report, "clear", result);

    /* Set N */
    result = pll_set_n(pll, settings->n);
    if (result != PLL_OK) {
        note(settings, "N = %u refused: %s", settings->n, pll_result_name(result));
        return stop_at(report, "set N", result);
    }
    note(settings, "N = %u set", settings->n);

    /* Load the trim preset */
    result = pll_set_trim_preset(pll, settings->trim_preset);
    if (result != PLL_OK)
        return stop_at(report, "trim preset", result);

    /* Load the stored process step */
    if (settings->set_icpscale) {
        result = pll_set_icpscale(pll, settings->icpscale);
        if (result != PLL_OK)
            return stop_at(report, "process step", result);
        note(settings, "ICPSCALE = %u set", settings->icpscale);
    }

    /* Start */
    result = pll_start(pll, settings->calibrate ? PLL_CTRL_TRIM_EN : 0);
    if (result != PLL_OK)
        return stop_at(report, "start", result);
    note(settings, "started%s", settings->calibrate ? " with trim" : "");

    /* Wait for lock */
    result = pll_wait_lock(pll, settings->lock_limit, &wait);
    report->lock_polls = wait.polls;
    if (result != PLL_OK) {
        note(settings, "no lock after %u polls: %s, status 0x%02x", wait.polls, pll_result_name(result), wait.status);
        read_codes(pll, report);
        return stop_at(report, "lock", result);
    }
    note(settings, "locked after %u polls", wait.polls);

    /* Wait for the trim */
    if (settings->calibrate) {
        result = pll_wait_calibration(pll, settings->calibration_limit, &wait);
        report->calibration_polls = wait.polls;
        if (result != PLL_OK) {
            note(settings, "calibration ended after %u polls: %s, status 0x%02x", wait.polls,
                 pll_result_name(result), wait.status);
            read_codes(pll, report);
            return stop_at(report, "calibration", result);
        }
        note(settings, "calibration done after %u polls", wait.polls);
    }

    /* Read the codes */
    result = read_codes(pll, report);
    if (result != PLL_OK)
        return stop_at(report, "read", result);
    note(settings, "band %u, trim %u, count %u, status 0x%02x", report->band, report->trim, report->count,
         report->status);
    return stop_at(report, "done", PLL_OK);
}

/* Production test at 27 C and 1.8 V: lock at every N without the trim, add up the bands that
   the search picked, and write the code for the sum. The caller stores the code and loads it
   through settings->icpscale at every later bring-up. */
int pll_process_step(struct pll *pll, const struct pll_bringup_settings *settings, struct pll_process_report *report)
{
    struct pll_bringup_settings each = *settings;
    struct pll_bringup_report locked;
    int result;

    memset(report, 0, sizeof *report);
    each.calibrate = 0;
    each.set_icpscale = 0;
    for (report->n = PLL_N_MIN; report->n <= PLL_N_MAX; report->n++) {
        /* Lock at this N and read its band */
        each.n = report->n;
        result = pll_bringup(pll, &each, &locked);
        if (result != PLL_OK) {
            report->result = result;
            return result;
        }
        report->bands[report->n - PLL_N_MIN] = locked.band;
        report->sum += locked.band;
    }

    /* Write the code for the sum */
    report->code = pll_icpscale_for_band_sum(report->sum);
    if (report->code == PLL_ICPSCALE_ERROR) {
        report->result = PLL_ERROR_RANGE;
        return report->result;
    }
    result = pll_set_icpscale(pll, report->code);
    note(settings, "band sum %u over N = %u to %u: ICPSCALE %u", report->sum, PLL_N_MIN, PLL_N_MAX, report->code);
    report->result = result;
    return result;
}

int pll_supervise(struct pll *pll, const struct pll_bringup_settings *settings, unsigned limit,
                  struct pll_bringup_report *report)
{
    struct pll_wait wait;
    int result;

    /* Watch for a loss */
    result = pll_watch(pll, limit, &wait);
    report->watch_polls = wait.polls;
    report->loss = result;
    if (result == PLL_OK) {
        note(settings, "lock held for %u polls", wait.polls);
        return stop_at(report, "watch", PLL_OK);
    }
    note(settings, "loss seen after %u polls: %s, last status 0x%02x", wait.polls, pll_result_name(result),
         wait.status);

    /* Recover */
    result = pll_recover(pll, settings->lock_limit, &wait);
    report->recovery_polls = wait.polls;
    report->cleared = wait.cleared;
    if (result != PLL_OK) {
        note(settings, "no recovery after %u polls (%u without answer): %s, status 0x%02x", wait.polls,
             wait.bus_errors, pll_result_name(result), wait.status);
        read_codes(pll, report);
        return stop_at(report, "recover", result);
    }
    note(settings, "cleared 0x%02x and locked again after %u polls (%u without answer)", wait.cleared, wait.polls,
         wait.bus_errors);

    /* Read the codes */
    result = read_codes(pll, report);
    if (result != PLL_OK)
        return stop_at(report, "read", result);
    note(settings, "band %u, trim %u, count %u, status 0x%02x", report->band, report->trim, report->count,
         report->status);
    return stop_at(report, "recovered", PLL_OK);
}
