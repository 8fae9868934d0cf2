/* =============================================================================
 * pll_driver.c  Host driver of the koupresetpll control logic
 * ============================================================================= */
#include "pll_driver.h"

#include <stddef.h>

/* -----------------------------------------------------------------------------
 * Bus helpers
 * ----------------------------------------------------------------------------- */
static bool usable(const struct pll_handle *pll)
{
    return pll != NULL && pll->read != NULL && pll->write != NULL;
}

static uint32_t reg_read(const struct pll_handle *pll, uint32_t address)
{
    return pll->read(pll->context, address);
}

static void reg_write(const struct pll_handle *pll, uint32_t address, uint32_t value)
{
    pll->write(pll->context, address, value);
}

static uint32_t state_of(uint32_t status)
{
    return (status & PLL_STATUS_STATE_MASK) >> PLL_STATUS_STATE_SHIFT;
}

/* -----------------------------------------------------------------------------
 * Sequence steps
 * ----------------------------------------------------------------------------- */
/* Every command starts from standby, so that its take-up shows as STATUS.state
 * leaving idle. Without it a stale locked or cal_fail from the previous
 * sequence could be read before the command has crossed into clk. */
static int enter_standby(const struct pll_handle *pll, uint32_t keep)
{
    reg_write(pll, PLL_REG_CTRL, keep);

    for (uint32_t poll = 0; poll < PLL_IDLE_POLLS; poll++) {
        if (state_of(reg_read(pll, PLL_REG_STATUS)) == PLL_STATE_IDLE)
            return PLL_OK;
    }
    return PLL_ERR_TIMEOUT;
}

static int wait_taken(const struct pll_handle *pll)
{
    for (uint32_t poll = 0; poll < PLL_TAKE_POLLS; poll++) {
        uint32_t status = reg_read(pll, PLL_REG_STATUS);

        if (status & PLL_STATUS_REF_DEAD)
            return PLL_ERR_REF_DEAD;
        if (state_of(status) != PLL_STATE_IDLE)
            return PLL_OK;
    }
    return PLL_ERR_TIMEOUT;
}

static int wait_locked(const struct pll_handle *pll, uint32_t polls, uint32_t *last)
{
    for (uint32_t poll = 0; poll < polls; poll++) {
        uint32_t status = reg_read(pll, PLL_REG_STATUS);

        *last = status;
        if (status & PLL_STATUS_REF_DEAD)
            return PLL_ERR_REF_DEAD;
        if (status & PLL_STATUS_LOCKED)
            return PLL_OK;
        if ((status & PLL_STATUS_CAL_FAIL) && state_of(status) == PLL_STATE_IDLE)
            return PLL_ERR_CAL_FAIL;
    }
    return PLL_ERR_TIMEOUT;
}

/* -----------------------------------------------------------------------------
 * Cold start
 * ----------------------------------------------------------------------------- */
int pll_cold_start(const struct pll_handle *pll)
{
    if (!usable(pll))
        return PLL_ERR_ARG;

    uint32_t keep = reg_read(pll, PLL_REG_CTRL) & PLL_CTRL_AUTO_RELOCK;
    int result = enter_standby(pll, keep);
    if (result != PLL_OK)
        return result;

    reg_write(pll, PLL_REG_CTRL, keep | PLL_CTRL_ENABLE | PLL_CTRL_START);
    result = wait_taken(pll);
    if (result != PLL_OK)
        return result;

    uint32_t status = 0;
    return wait_locked(pll, PLL_START_POLLS, &status);
}

/* -----------------------------------------------------------------------------
 * Relock from TABLE
 * ----------------------------------------------------------------------------- */
int pll_relock(const struct pll_handle *pll, uint32_t band, bool *fell_back)
{
    if (!usable(pll) || band >= PLL_BANDS)
        return PLL_ERR_ARG;
    if (fell_back != NULL)
        *fell_back = false;

    uint32_t entry = reg_read(pll, PLL_REG_TABLE_ENTRY(band));
    if (!(entry & PLL_TABLE_VALID))
        return PLL_ERR_CAL_FAIL;

    uint32_t keep = reg_read(pll, PLL_REG_CTRL) & PLL_CTRL_AUTO_RELOCK;
    int result = enter_standby(pll, keep);
    if (result != PLL_OK)
        return result;

    /* The logic relocks the band it drives. Another band is selected first by
     * a relock under override with the stored codes. The loop then goes back
     * to standby with override cleared, so that the relock itself reads TABLE
     * for that band and can fall back, which a relock under override never
     * does. */
    if ((reg_read(pll, PLL_REG_BAND) & PLL_BAND_MASK) != band) {
        reg_write(pll, PLL_REG_BAND, band);
        reg_write(pll, PLL_REG_DAC, entry & PLL_TABLE_CODE_MASK);
        reg_write(pll, PLL_REG_ICP, (entry & PLL_TABLE_ICP_MASK) >> PLL_TABLE_ICP_SHIFT);
        reg_write(pll, PLL_REG_CTRL, keep | PLL_CTRL_ENABLE | PLL_CTRL_OVERRIDE | PLL_CTRL_RELOCK);
        result = wait_taken(pll);
        if (result != PLL_OK) {
            reg_write(pll, PLL_REG_CTRL, keep | PLL_CTRL_ENABLE);
            return result;
        }
        result = enter_standby(pll, keep);
        if (result != PLL_OK)
            return result;
    }

    reg_write(pll, PLL_REG_CTRL, keep | PLL_CTRL_ENABLE | PLL_CTRL_RELOCK);
    result = wait_taken(pll);
    if (result != PLL_OK)
        return result;

    uint32_t status = 0;
    result = wait_locked(pll, PLL_RELOCK_POLLS, &status);
    if (fell_back != NULL)
        *fell_back = (status & PLL_STATUS_FELL_BACK) != 0;
    return result;
}

/* -----------------------------------------------------------------------------
 * Status
 * ----------------------------------------------------------------------------- */
int pll_read_status(const struct pll_handle *pll, struct pll_status *status)
{
    if (!usable(pll) || status == NULL)
        return PLL_ERR_ARG;

    uint32_t value = reg_read(pll, PLL_REG_STATUS);

    status->locked    = (value & PLL_STATUS_LOCKED) != 0;
    status->lol       = (value & PLL_STATUS_LOL) != 0;
    status->cal_done  = (value & PLL_STATUS_CAL_DONE) != 0;
    status->cal_fail  = (value & PLL_STATUS_CAL_FAIL) != 0;
    status->ref_dead  = (value & PLL_STATUS_REF_DEAD) != 0;
    status->fell_back = (value & PLL_STATUS_FELL_BACK) != 0;
    status->state     = state_of(value);
    return PLL_OK;
}

/* -----------------------------------------------------------------------------
 * Table save and restore
 * ----------------------------------------------------------------------------- */
int pll_table_save(const struct pll_handle *pll, uint32_t table[PLL_BANDS])
{
    if (!usable(pll) || table == NULL)
        return PLL_ERR_ARG;

    for (uint32_t band = 0; band < PLL_BANDS; band++)
        table[band] = reg_read(pll, PLL_REG_TABLE_ENTRY(band));
    return PLL_OK;
}

int pll_table_restore(const struct pll_handle *pll, const uint32_t table[PLL_BANDS])
{
    if (!usable(pll) || table == NULL)
        return PLL_ERR_ARG;

    for (uint32_t band = 0; band < PLL_BANDS; band++) {
        if (table[band] & ~PLL_TABLE_MASK)
            return PLL_ERR_ARG;
    }

    for (uint32_t band = 0; band < PLL_BANDS; band++)
        reg_write(pll, PLL_REG_TABLE_ENTRY(band), table[band]);
    return PLL_OK;
}
