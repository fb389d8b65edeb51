/* Cuylo driver */

#ifndef CUYLO_H
#define CUYLO_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register word addresses */
enum {
    CUYLO_CTRL = 0x00,
    CUYLO_DIV_INT = 0x01,
    CUYLO_DIV_FRAC = 0x02,
    CUYLO_SPREAD = 0x03,
    CUYLO_LOCK_CFG = 0x04,
    CUYLO_WD_BOUND = 0x05,
    CUYLO_STATUS = 0x06,
    CUYLO_CODES = 0x07
};

/* CTRL bits */
enum {
    CUYLO_CTRL_START = 1 << 0,
    CUYLO_CTRL_SPREAD_EN = 1 << 1,
    CUYLO_CTRL_LOL_CLR = 1 << 2,
    CUYLO_CTRL_TRACK_EN = 1 << 3,
    CUYLO_CTRL_REFUSED_CLR = 1 << 4
};

/* STATUS bits */
enum {
    CUYLO_STATUS_LOCK = 1 << 0,
    CUYLO_STATUS_LOL = 1 << 1,
    CUYLO_STATUS_BUSY = 1 << 2,
    CUYLO_STATUS_BAND_FAIL = 1 << 3,
    CUYLO_STATUS_GAIN_FAIL = 1 << 4,
    CUYLO_STATUS_TRACK_LIMIT = 1 << 5,
    CUYLO_STATUS_WRITE_REFUSED = 1 << 6
};

/* Error codes */
enum {
    CUYLO_OK = 0,
    CUYLO_ERR_REFUSED = -1,
    CUYLO_ERR_BUS = -2,
    CUYLO_ERR_LOCK_TIMEOUT = -3,
    CUYLO_ERR_BAND_FAIL = -4,
    CUYLO_ERR_GAIN_FAIL = -5,
    CUYLO_ERR_NO_LOL = -6,
    CUYLO_ERR_LOL_STUCK = -7,
    CUYLO_ERR_ARGUMENT = -8
};

/* What the driver needs from the platform */
typedef struct cuylo_port {
    void *context;
    int (*read)(void *context, unsigned address, uint16_t *value);
    int (*write)(void *context, unsigned address, uint16_t value);
    void (*delay_ns)(void *context, uint32_t ns);
    uint64_t (*now_ns)(void *context);
    int (*lol_pin)(void *context);
    void (*log)(void *context, const char *message);
} cuylo_port;

typedef struct cuylo_config {
    uint16_t divide_integer;
    uint16_t divide_fraction;
    uint16_t spread_depth;
    uint16_t window_length;
    uint16_t lock_windows;
    uint16_t unlock_windows;
    int spread_enable;
    int track_enable;
} cuylo_config;

typedef struct cuylo_device {
    const cuylo_port *port;
    uint16_t control;
    uint32_t poll_ns;
    uint32_t lock_limit_ns;
    uint32_t relock_limit_ns;
    uint32_t flag_delay_ns;
    uint64_t start_ns;
} cuylo_device;

typedef struct cuylo_recovery {
    uint64_t bus_back_ns;
    uint64_t lock_ns;
    uint16_t status;
    int restarted;
} cuylo_recovery;

void cuylo_init(cuylo_device *device, const cuylo_port *port);
void cuylo_default_config(cuylo_config *config);
const char *cuylo_error_name(int code);

int cuylo_read(cuylo_device *device, unsigned address, uint16_t *value);
int cuylo_write(cuylo_device *device, unsigned address, uint16_t value);
int cuylo_status(cuylo_device *device, uint16_t *status);
int cuylo_codes(cuylo_device *device, unsigned *band, unsigned *cp_code, unsigned *fine);

int cuylo_configure(cuylo_device *device, const cuylo_config *config);
int cuylo_start(cuylo_device *device);
int cuylo_wait_lock(cuylo_device *device, uint32_t limit_ns, uint64_t *lock_ns);
int cuylo_program(cuylo_device *device, const cuylo_config *config, uint64_t *lock_ns);

int cuylo_wait_loss(cuylo_device *device, uint32_t limit_ns, uint64_t *lol_ns);
int cuylo_recover(cuylo_device *device, cuylo_recovery *recovery);
int cuylo_clear_lol(cuylo_device *device);

#ifdef __cplusplus
}
#endif

#endif
