/* PLL register driver */
#ifndef PLL_DRIVER_H
#define PLL_DRIVER_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register addresses */
enum pll_register {
    PLL_CTRL = 0,
    PLL_NDIV = 1,
    PLL_BAND = 2,
    PLL_TRIM = 3,
    PLL_STATUS = 4,
    PLL_COUNT = 5,
    PLL_ICPSCALE = 6
};

/* CTRL bits */
#define PLL_CTRL_ENABLE           0x01u
#define PLL_CTRL_START            0x02u
#define PLL_CTRL_START_IN_ACQUIRE 0x04u
#define PLL_CTRL_TRIM_EN          0x08u
#define PLL_CTRL_BAND_OVR         0x10u
#define PLL_CTRL_TRIM_OVR         0x20u

/* STATUS bits */
#define PLL_STATUS_LOCK      0x01u
#define PLL_STATUS_LOCK_LOST 0x02u
#define PLL_STATUS_REF_LOST  0x04u
#define PLL_STATUS_CAL_DONE  0x08u
#define PLL_STATUS_BAND_FAIL 0x10u
#define PLL_STATUS_TRIM_FAIL 0x20u
#define PLL_STATUS_BUSY      0x40u
#define PLL_STATUS_ERROR     0x80u
#define PLL_STATUS_STICKY    (PLL_STATUS_LOCK_LOST | PLL_STATUS_REF_LOST | PLL_STATUS_ERROR)

/* Divide ratio */
#define PLL_N_MIN 10u
#define PLL_N_MAX 16u

/* Pump-current scale, the process step */
#define PLL_ICPSCALE_MAX   15u
#define PLL_ICPSCALE_ERROR 0xFFu

enum pll_result {
    PLL_OK = 0,
    PLL_ERROR_RANGE,
    PLL_ERROR_BUS,
    PLL_ERROR_TIMEOUT,
    PLL_ERROR_BAND,
    PLL_ERROR_TRIM,
    PLL_ERROR_LOST,
    PLL_ERROR_DEVICE
};

/* Register access, 0 when the access completed */
typedef int (*pll_read_function)(void *context, unsigned address, uint8_t *value);
typedef int (*pll_write_function)(void *context, unsigned address, uint8_t value);

struct pll {
    pll_read_function read;
    pll_write_function write;
    void *context;
};

/* Bounded waits, counted in STATUS reads */
struct pll_wait {
    unsigned polls;
    unsigned bus_errors;
    uint8_t status;
    uint8_t cleared;
};

void pll_init(struct pll *pll, pll_read_function read, pll_write_function write, void *context);
const char *pll_result_name(int result);

int pll_read(struct pll *pll, enum pll_register address, uint8_t *value);
int pll_write(struct pll *pll, enum pll_register address, uint8_t value);

int pll_set_n(struct pll *pll, unsigned n);
int pll_read_n(struct pll *pll, uint8_t *n);
int pll_set_trim_preset(struct pll *pll, uint8_t trim);
int pll_set_icpscale(struct pll *pll, uint8_t code);
int pll_read_icpscale(struct pll *pll, uint8_t *code);
uint8_t pll_icpscale_for_band_sum(unsigned sum);
int pll_start(struct pll *pll, uint8_t options);
int pll_stop(struct pll *pll);

int pll_read_status(struct pll *pll, uint8_t *status);
int pll_read_band(struct pll *pll, uint8_t *band);
int pll_read_trim(struct pll *pll, uint8_t *trim);
int pll_read_count(struct pll *pll, uint8_t *count);
int pll_clear_sticky(struct pll *pll, uint8_t bits, uint8_t *status);

int pll_wait_lock(struct pll *pll, unsigned limit, struct pll_wait *wait);
int pll_wait_calibration(struct pll *pll, unsigned limit, struct pll_wait *wait);
int pll_watch(struct pll *pll, unsigned limit, struct pll_wait *wait);
int pll_recover(struct pll *pll, unsigned limit, struct pll_wait *wait);

#ifdef __cplusplus
}
#endif

#endif
