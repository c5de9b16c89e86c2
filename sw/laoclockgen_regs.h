/* laoclockgen register map */
#ifndef LAOCLOCKGEN_REGS_H
#define LAOCLOCKGEN_REGS_H

/* Addresses */
#define LAOCLOCKGEN_CTRL        0x0u
#define LAOCLOCKGEN_RATE        0x1u
#define LAOCLOCKGEN_STATUS      0x2u
#define LAOCLOCKGEN_BAND        0x3u
#define LAOCLOCKGEN_PUMP        0x4u
#define LAOCLOCKGEN_WINDOWS     0x5u
#define LAOCLOCKGEN_KVCOUNT_LO  0x6u
#define LAOCLOCKGEN_KVCOUNT_HI  0x7u

/* CTRL */
#define LAOCLOCKGEN_CTRL_ENABLE       0x01u
#define LAOCLOCKGEN_CTRL_START        0x02u
#define LAOCLOCKGEN_CTRL_AUTO_RELOCK  0x04u
#define LAOCLOCKGEN_CTRL_MANUAL       0x08u
#define LAOCLOCKGEN_CTRL_MASK         0x0fu

/* RATE */
#define LAOCLOCKGEN_RATE_N32  0x00u
#define LAOCLOCKGEN_RATE_N31  0x01u
#define LAOCLOCKGEN_RATE_MASK 0x01u

/* STATUS, read only */
#define LAOCLOCKGEN_STATUS_LOCK          0x01u
#define LAOCLOCKGEN_STATUS_LOSS_OF_LOCK  0x02u
#define LAOCLOCKGEN_STATUS_CAL_DONE      0x04u
#define LAOCLOCKGEN_STATUS_CAL_FAIL      0x08u
#define LAOCLOCKGEN_STATUS_BUSY          0x10u
#define LAOCLOCKGEN_STATUS_MASK          0x1fu

/* BAND and PUMP */
#define LAOCLOCKGEN_BAND_MASK  0x0fu
#define LAOCLOCKGEN_PUMP_MASK  0x0fu

/* WINDOWS */
#define LAOCLOCKGEN_WINDOWS_BAND_512   0x01u
#define LAOCLOCKGEN_WINDOWS_TRIM_2048  0x02u
#define LAOCLOCKGEN_WINDOWS_MASK       0x03u

/* KVCOUNT, read only, the signed count difference of the last trim */
#define LAOCLOCKGEN_KVCOUNT_MAX  0x1fffu

#endif
