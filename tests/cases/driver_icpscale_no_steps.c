/* Typed-in driver excerpt for tests: the steps are a chain of comparisons, with no table to read */
uint8_t pll_icpscale_for_band_sum(unsigned sum)
{
    if (sum > 15u * (PLL_N_MAX - PLL_N_MIN + 1u))
        return PLL_ICPSCALE_ERROR;
    return sum >= 38u ? 2u : 0u;
}
