/* Typed-in driver excerpt for tests: the step of code 2 starts at 36, not at the benches' 38 */
static const struct {
    unsigned least;
    uint8_t code;
} icpscale_steps[] = {{36u, 2u}, {0u, 0u}};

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
