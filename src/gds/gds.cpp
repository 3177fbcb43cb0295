// ----------------------------------------------------------------------------
// gds.cpp: GDSII stream writer
// ----------------------------------------------------------------------------
#include "gds/gds.h"

#include <cmath>
#include <cstdint>
#include <fstream>

#include "netlist/cdl.h"

namespace apsis {

namespace {

enum Record : std::uint16_t {
  HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
  BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, TEXT = 0x0C00,
  LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003, ENDEL = 0x1100, TEXTTYPE = 0x1602,
  PRESENTATION = 0x1701, STRING = 0x1906, STRANS = 0x1A01, MAG = 0x1B05,
};

class Stream {
 public:
  void record(Record type, const std::string& payload) {
    std::size_t length = 4 + payload.size();
    put16(static_cast<std::uint16_t>(length));
    put16(type);
    bytes_ += payload;
  }
  void empty(Record type) { record(type, ""); }
  void int16(Record type, std::initializer_list<int> values) {
    std::string payload;
    for (int v : values) payload += be16(static_cast<std::uint16_t>(v));
    record(type, payload);
  }
  void int32(Record type, const std::vector<long>& values) {
    std::string payload;
    for (long v : values) payload += be32(static_cast<std::uint32_t>(static_cast<std::int32_t>(v)));
    record(type, payload);
  }
  void text(Record type, std::string value) {
    if (value.size() % 2) value.push_back('\0');
    record(type, value);
  }
  const std::string& bytes() const { return bytes_; }

 private:
  static std::string be16(std::uint16_t v) { return {static_cast<char>(v >> 8), static_cast<char>(v & 0xff)}; }
  static std::string be32(std::uint32_t v) {
    return {static_cast<char>(v >> 24), static_cast<char>((v >> 16) & 0xff), static_cast<char>((v >> 8) & 0xff),
            static_cast<char>(v & 0xff)};
  }
  void put16(std::uint16_t v) { bytes_ += be16(v); }
  std::string bytes_;
};

}  // namespace

// GDSII excess-64 base-16 floating point.
std::string gds_real8(double value) {
  std::string out(8, '\0');
  if (value == 0) return out;
  bool negative = value < 0;
  value = std::fabs(value);
  int exponent = 64;
  while (value >= 1) value /= 16, ++exponent;
  while (value < 1.0 / 16) value *= 16, --exponent;
  // mantissa truncated to 56 bits
  std::uint64_t mantissa = static_cast<std::uint64_t>(std::ldexp(static_cast<long double>(value), 56));
  out[0] = static_cast<char>((negative ? 0x80 : 0) | exponent);
  for (int i = 1; i < 8; ++i) out[i] = static_cast<char>((mantissa >> (8 * (7 - i))) & 0xff);
  return out;
}

void write_gds(const std::string& path, const std::string& library, const std::vector<Structure>& structures) {
  Stream s;
  // fixed time stamps keep rebuilt files identical
  const std::initializer_list<int> stamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};
  s.int16(HEADER, {600});
  s.int16(BGNLIB, stamp);
  s.text(LIBNAME, library);
  s.record(UNITS, gds_real8(1e-3) + gds_real8(1e-9));
  for (const auto& st : structures) {
    s.int16(BGNSTR, stamp);
    s.text(STRNAME, st.name);
    for (const auto& r : st.rects) {
      if (r.x1 <= r.x0 || r.y1 <= r.y0) throw Error(st.name + ": empty rectangle on layer " + std::to_string(r.layer.number));
      s.empty(BOUNDARY);
      s.int16(LAYER, {r.layer.number});
      s.int16(DATATYPE, {r.layer.datatype});
      s.int32(XY, {r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
      s.empty(ENDEL);
    }
    for (const auto& l : st.labels) {
      s.empty(TEXT);
      s.int16(LAYER, {l.layer.number});
      s.int16(TEXTTYPE, {l.layer.datatype});
      s.int16(PRESENTATION, {0x0005});
      s.int16(STRANS, {0});
      s.record(MAG, gds_real8(0.2));
      s.int32(XY, {l.x, l.y});
      s.text(STRING, l.text);
      s.empty(ENDEL);
    }
    s.empty(ENDSTR);
  }
  s.empty(ENDLIB);
  std::ofstream file(path, std::ios::binary);
  if (!file) throw Error("cannot write " + path);
  file << s.bytes();
  if (!file) throw Error("write failed: " + path);
}

}  // namespace apsis
