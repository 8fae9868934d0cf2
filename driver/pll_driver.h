/* =============================================================================
 * pll_driver.h  Host driver of the koupresetpll control logic
 * ============================================================================= */
#ifndef PLL_DRIVER_H
#define PLL_DRIVER_H

#include <stdbool.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* -----------------------------------------------------------------------------
 * Register addresses
 * ----------------------------------------------------------------------------- */
#define PLL_REG_CTRL             0x00u
#define PLL_REG_STATUS           0x04u
#define PLL_REG_BAND             0x08u
#define PLL_REG_DAC              0x0Cu
#define PLL_REG_ICP              0x10u
#define PLL_REG_COUNT            0x14u
#define PLL_REG_TARGET           0x18u
#define PLL_REG_WINDOW           0x1Cu
#define PLL_REG_TABLE            0x40u
#define PLL_REG_TABLE_ENTRY(n)   (PLL_REG_TABLE + 4u * (uint32_t)(n))

#define PLL_BANDS                16u

/* -----------------------------------------------------------------------------
 * Register fields
 * ----------------------------------------------------------------------------- */
#define PLL_CTRL_ENABLE          (1u << 0)
#define PLL_CTRL_START           (1u << 1)
#define PLL_CTRL_RELOCK          (1u << 2)
#define PLL_CTRL_AUTO_RELOCK     (1u << 3)
#define PLL_CTRL_OVERRIDE        (1u << 4)

#define PLL_STATUS_LOCKED        (1u << 0)
#define PLL_STATUS_LOL           (1u << 1)
#define PLL_STATUS_CAL_DONE      (1u << 2)
#define PLL_STATUS_CAL_FAIL      (1u << 3)
#define PLL_STATUS_REF_DEAD      (1u << 4)
#define PLL_STATUS_FELL_BACK     (1u << 5)
#define PLL_STATUS_STATE_SHIFT   8u
#define PLL_STATUS_STATE_MASK    (0xFu << PLL_STATUS_STATE_SHIFT)

#define PLL_BAND_MASK            0x0000000Fu
#define PLL_DAC_MASK             0x0000003Fu
#define PLL_ICP_MASK             0x00000003u

#define PLL_TABLE_CODE_MASK      0x0000003Fu
#define PLL_TABLE_ICP_SHIFT      8u
#define PLL_TABLE_ICP_MASK       (0x3u << PLL_TABLE_ICP_SHIFT)
#define PLL_TABLE_VALID          (1u << 31)
#define PLL_TABLE_MASK           (PLL_TABLE_VALID | PLL_TABLE_ICP_MASK | PLL_TABLE_CODE_MASK)

/* -----------------------------------------------------------------------------
 * Sequencer states (STATUS.state)
 * ----------------------------------------------------------------------------- */
#define PLL_STATE_IDLE           0u
#define PLL_STATE_POWER_UP       1u
#define PLL_STATE_SEARCH         2u
#define PLL_STATE_REMEASURE      3u
#define PLL_STATE_CAL_LOW        4u
#define PLL_STATE_CAL_HIGH       5u
#define PLL_STATE_SOLVE          6u
#define PLL_STATE_PRESET         7u
#define PLL_STATE_CLOSING        8u
#define PLL_STATE_LOCKING        9u
#define PLL_STATE_LOCKED         10u

/* -----------------------------------------------------------------------------
 * Poll bounds, in STATUS reads
 * ----------------------------------------------------------------------------- */
/* A read takes at least two pclk cycles (10 ns at 200 MHz), so each bound
 * covers its step at the fastest bus: 0.64 us to reach idle or take a
 * command, 164 us for a cold start and 246 us for a relock. The relock bound
 * is 82 us for a relock from its TABLE entry plus a cold start, because a
 * relock that does not lock from its entry falls back to one. */
#define PLL_IDLE_POLLS           64u
#define PLL_TAKE_POLLS           64u
#define PLL_START_POLLS          16384u
#define PLL_RELOCK_POLLS         24576u

/* -----------------------------------------------------------------------------
 * Return codes
 * ----------------------------------------------------------------------------- */
#define PLL_OK                   0
#define PLL_ERR_ARG              (-1)
#define PLL_ERR_TIMEOUT          (-2)
#define PLL_ERR_REF_DEAD         (-3)
#define PLL_ERR_CAL_FAIL         (-4)

/* -----------------------------------------------------------------------------
 * Handle and status
 * ----------------------------------------------------------------------------- */
typedef uint32_t (*pll_read_fn)(void *context, uint32_t address);
typedef void (*pll_write_fn)(void *context, uint32_t address, uint32_t value);

struct pll_handle {
    pll_read_fn  read;
    pll_write_fn write;
    void        *context;
};

struct pll_status {
    bool     locked;
    bool     lol;
    bool     cal_done;
    bool     cal_fail;
    bool     ref_dead;
    bool     fell_back;
    uint32_t state;
};

/* -----------------------------------------------------------------------------
 * Calls
 * ----------------------------------------------------------------------------- */
int pll_cold_start(const struct pll_handle *pll);
/* pll_relock sets *fell_back when the stored codes did not lock and the logic
 * ran a band search and calibration instead, which rewrites TABLE. fell_back
 * may be NULL. */
int pll_relock(const struct pll_handle *pll, uint32_t band, bool *fell_back);
int pll_read_status(const struct pll_handle *pll, struct pll_status *status);
int pll_table_save(const struct pll_handle *pll, uint32_t table[PLL_BANDS]);
int pll_table_restore(const struct pll_handle *pll, const uint32_t table[PLL_BANDS]);

#ifdef __cplusplus
}
#endif

#endif
