/* PLL register driver */
#include "pll_driver.h"

#include <stddef.h>

#define PLL_START_OPTIONS (PLL_CTRL_START_IN_ACQUIRE | PLL_CTRL_TRIM_EN | PLL_CTRL_BAND_OVR | PLL_CTRL_TRIM_OVR)
#define PLL_LOSS (PLL_STATUS_LOCK_LOST | PLL_STATUS_REF_LOST)

void pll_init(struct pll *pll, pll_read_function read, pll_write_function write, void *context)
{
    pll->read = read;
    pll->write = write;
    pll->context = context;
}

const char *pll_result_name(int result)
{
    switch (result) {
    case PLL_OK: return "ok";
    case PLL_ERROR_RANGE: return "out of range";
    case PLL_ERROR_BUS: return "no bus answer";
    case PLL_ERROR_TIMEOUT: return "bound reached";
    case PLL_ERROR_BAND: return "band fail";
    case PLL_ERROR_TRIM: return "trim fail";
    case PLL_ERROR_LOST: return "lock or reference lost";
    case PLL_ERROR_DEVICE: return "register read back wrong";
    default: return "unknown result";
    }
}

int pll_read(struct pll *pll, enum pll_register address, uint8_t *value)
{
    return pll->read(pll->context, (unsigned)address, value) == 0 ? PLL_OK : PLL_ERROR_BUS;
}

int pll_write(struct pll *pll, enum pll_register address, uint8_t value)
{
    return pll->write(pll->context, (unsigned)address, value) == 0 ? PLL_OK : PLL_ERROR_BUS;
}

static void wait_begin(struct pll_wait *wait)
{
    wait->polls = 0;
    wait->bus_errors = 0;
    wait->status = 0;
    wait->cleared = 0;
}

/* The block checks the range itself and keeps its N on a refusal, so a value that fits
   the register is written and the verdict read from the error bit. */
int pll_set_n(struct pll *pll, unsigned n)
{
    uint8_t before;
    uint8_t after;
    uint8_t status;
    int result;

    if (n > 0xFFu)
        return PLL_ERROR_RANGE;

    result = pll_read(pll, PLL_NDIV, &before);
    if (result != PLL_OK)
        return result;

    /* Clear an earlier error, so the bit read below is this write's */
    result = pll_write(pll, PLL_STATUS, PLL_STATUS_ERROR);
    if (result != PLL_OK)
        return result;

    result = pll_write(pll, PLL_NDIV, (uint8_t)n);
    if (result != PLL_OK)
        return result;

    /* Read the verdict and N back */
    result = pll_read(pll, PLL_STATUS, &status);
    if (result != PLL_OK)
        return result;
    result = pll_read(pll, PLL_NDIV, &after);
    if (result != PLL_OK)
        return result;

    if (status & PLL_STATUS_ERROR)
        return after == before ? PLL_ERROR_RANGE : PLL_ERROR_DEVICE;
    if (n < PLL_N_MIN || n > PLL_N_MAX || after != n)
        return PLL_ERROR_DEVICE;
    return PLL_OK;
}

/* Read a register and keep its field's bits */
static int read_field(struct pll *pll, enum pll_register address, uint8_t mask, uint8_t *field)
{
    uint8_t value;
    int result;

    result = pll_read(pll, address, &value);
    if (result == PLL_OK)
        *field = value & mask;
    return result;
}

int pll_read_n(struct pll *pll, uint8_t *n)
{
    return read_field(pll, PLL_NDIV, 0x1Fu, n);
}

int pll_set_trim_preset(struct pll *pll, uint8_t trim)
{
    if (trim > 31u)
        return PLL_ERROR_RANGE;
    return pll_write(pll, PLL_TRIM, trim);
}

int pll_set_icpscale(struct pll *pll, uint8_t code)
{
    uint8_t readback;
    int result;

    if (code > PLL_ICPSCALE_MAX)
        return PLL_ERROR_RANGE;
    result = pll_write(pll, PLL_ICPSCALE, code);
    if (result != PLL_OK)
        return result;
    result = pll_read_icpscale(pll, &readback);
    if (result != PLL_OK)
        return result;
    return readback == code ? PLL_OK : PLL_ERROR_DEVICE;
}

int pll_read_icpscale(struct pll *pll, uint8_t *code)
{
    return read_field(pll, PLL_ICPSCALE, 0x0Fu, code);
}

/* Least band sum of each code, largest first. The search's floor counts give sums of 19, 30
   and 43 at the ss, tt and ff processes at the production test, and a window's phase can add
   one band at each N (7 in all), so each step lies above the sum below it plus 7. A faster
   process picks slower bands and needs a larger PTAT share taken out of the pump current. */
static const struct {
    unsigned least;
    uint8_t code;
} icpscale_steps[] = {{38u, 2u}, {0u, 0u}};

uint8_t pll_icpscale_for_band_sum(unsigned sum)
{
    unsigned k;

    if (sum > 15u * (PLL_N_MAX - PLL_N_MIN + 1u))
        return PLL_ICPSCALE_ERROR;
    for (k = 0; k < sizeof icpscale_steps / sizeof icpscale_steps[0]; k++)
        if (sum >= icpscale_steps[k].least)
            return icpscale_steps[k].code;
    return PLL_ICPSCALE_ERROR;
}

static int write_ctrl(struct pll *pll, uint8_t ctrl)
{
    uint8_t readback;
    int result;

    result = pll_write(pll, PLL_CTRL, ctrl);
    if (result != PLL_OK)
        return result;
    result = pll_read(pll, PLL_CTRL, &readback);
    if (result != PLL_OK)
        return result;
    return readback == ctrl ? PLL_OK : PLL_ERROR_DEVICE;
}

/* Pass through IDLE first, because a CTRL write that keeps enable and start does not restart */
int pll_start(struct pll *pll, uint8_t options)
{
    int result;

    if (options & (uint8_t)~PLL_START_OPTIONS)
        return PLL_ERROR_RANGE;

    result = pll_stop(pll);
    if (result != PLL_OK)
        return result;
    return write_ctrl(pll, (uint8_t)(PLL_CTRL_ENABLE | PLL_CTRL_START | options));
}

int pll_stop(struct pll *pll)
{
    return write_ctrl(pll, 0);
}

int pll_read_status(struct pll *pll, uint8_t *status)
{
    return pll_read(pll, PLL_STATUS, status);
}

int pll_read_band(struct pll *pll, uint8_t *band)
{
    return read_field(pll, PLL_BAND, 0x0Fu, band);
}

int pll_read_trim(struct pll *pll, uint8_t *trim)
{
    return read_field(pll, PLL_TRIM, 0x1Fu, trim);
}

int pll_read_count(struct pll *pll, uint8_t *count)
{
    return pll_read(pll, PLL_COUNT, count);
}

/* A loss in the same cycle wins over the clear, so a bit still set afterwards is a new event */
int pll_clear_sticky(struct pll *pll, uint8_t bits, uint8_t *status)
{
    uint8_t value;
    uint8_t left;
    int result;

    bits &= PLL_STATUS_STICKY;
    result = pll_write(pll, PLL_STATUS, bits);
    if (result != PLL_OK)
        return result;
    result = pll_read(pll, PLL_STATUS, &value);
    if (result != PLL_OK)
        return result;
    if (status != NULL)
        *status = value;

    left = value & bits;
    if (left == 0)
        return PLL_OK;
    return (left & PLL_LOSS) ? PLL_ERROR_LOST : PLL_ERROR_DEVICE;
}

/* Poll STATUS until verdict gives a result other than PLL_ERROR_TIMEOUT, or limit reads */
static int wait_for(struct pll *pll, unsigned limit, struct pll_wait *wait, int (*verdict)(uint8_t status))
{
    int result = PLL_ERROR_TIMEOUT;
    uint8_t status;

    wait_begin(wait);
    while (wait->polls < limit) {
        wait->polls++;
        if (pll_read_status(pll, &status) != PLL_OK) {
            wait->bus_errors++;
            result = PLL_ERROR_BUS;
            continue;
        }
        wait->status = status;
        result = verdict(status);
        if (result != PLL_ERROR_TIMEOUT)
            return result;
    }
    return result;
}

static int lock_verdict(uint8_t status)
{
    if (status & PLL_STATUS_LOCK)
        return PLL_OK;
    if (status & PLL_STATUS_BAND_FAIL)
        return PLL_ERROR_BAND;
    return PLL_ERROR_TIMEOUT;
}

static int calibration_verdict(uint8_t status)
{
    if (status & PLL_STATUS_TRIM_FAIL)
        return PLL_ERROR_TRIM;
    if (status & PLL_STATUS_CAL_DONE)
        return PLL_OK;
    if (!(status & PLL_STATUS_LOCK) || (status & PLL_LOSS))
        return PLL_ERROR_LOST;
    return PLL_ERROR_TIMEOUT;
}

int pll_wait_lock(struct pll *pll, unsigned limit, struct pll_wait *wait)
{
    return wait_for(pll, limit, wait, lock_verdict);
}

int pll_wait_calibration(struct pll *pll, unsigned limit, struct pll_wait *wait)
{
    return wait_for(pll, limit, wait, calibration_verdict);
}

/* The register block runs on the reference, so while the reference is gone an access
   fails (or, behind a bridge without a time-out, reads the last STATUS) and the loss
   bits appear only once the reference is back. */
int pll_watch(struct pll *pll, unsigned limit, struct pll_wait *wait)
{
    uint8_t status;

    wait_begin(wait);
    while (wait->polls < limit) {
        wait->polls++;
        if (pll_read_status(pll, &status) != PLL_OK) {
            wait->bus_errors++;
            return PLL_ERROR_BUS;
        }
        wait->status = status;
        if (!(status & PLL_STATUS_LOCK) || (status & PLL_LOSS))
            return PLL_ERROR_LOST;
    }
    return PLL_OK;
}

/* Clear the loss bits only once locked again: the reference-lost bit arrives a few cycles
   after the reference returns, later than the loss of lock, and an early clear would erase
   it unseen. */
int pll_recover(struct pll *pll, unsigned limit, struct pll_wait *wait)
{
    struct pll_wait relock;
    uint8_t status = 0;
    int answered = 0;
    int result;

    wait_begin(wait);

    /* Wait for the block to answer and flag the loss */
    while (wait->polls < limit) {
        wait->polls++;
        if (pll_read_status(pll, &status) != PLL_OK) {
            wait->bus_errors++;
            continue;
        }
        answered = 1;
        wait->status = status;
        if (status & PLL_LOSS)
            break;
        if (status & PLL_STATUS_BAND_FAIL)
            return PLL_ERROR_BAND;
    }
    if (!(status & PLL_LOSS))
        return answered ? PLL_ERROR_TIMEOUT : PLL_ERROR_BUS;

    /* Wait for the new lock */
    result = pll_wait_lock(pll, limit - wait->polls, &relock);
    wait->polls += relock.polls;
    wait->bus_errors += relock.bus_errors;
    wait->status = relock.status;
    if (result != PLL_OK)
        return result;

    /* Clear the loss bits and check that none came back */
    wait->cleared = relock.status & PLL_LOSS;
    result = pll_clear_sticky(pll, PLL_LOSS, &status);
    wait->status = status;
    return result;
}
