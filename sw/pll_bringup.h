/* PLL bring-up sequence */
#ifndef PLL_BRINGUP_H
#define PLL_BRINGUP_H

#include "pll_driver.h"

#ifdef __cplusplus
extern "C" {
#endif

typedef void (*pll_note_function)(void *context, const char *text);

struct pll_bringup_settings {
    unsigned n;
    int calibrate;
    uint8_t trim_preset;
    int set_icpscale;
    uint8_t icpscale;
    unsigned lock_limit;
    unsigned calibration_limit;
    pll_note_function note;
    void *note_context;
};

struct pll_bringup_report {
    int result;
    const char *step;
    uint8_t status;
    uint8_t n;
    uint8_t band;
    uint8_t trim;
    uint8_t count;
    unsigned lock_polls;
    unsigned calibration_polls;
    int loss;
    uint8_t cleared;
    unsigned watch_polls;
    unsigned recovery_polls;
};

struct pll_process_report {
    int result;
    unsigned n;
    uint8_t bands[PLL_N_MAX - PLL_N_MIN + 1u];
    unsigned sum;
    uint8_t code;
};

void pll_bringup_defaults(struct pll_bringup_settings *settings);
int pll_bringup(struct pll *pll, const struct pll_bringup_settings *settings, struct pll_bringup_report *report);
int pll_process_step(struct pll *pll, const struct pll_bringup_settings *settings, struct pll_process_report *report);
int pll_supervise(struct pll *pll, const struct pll_bringup_settings *settings, unsigned limit,
                  struct pll_bringup_report *report);

#ifdef __cplusplus
}
#endif

#endif
